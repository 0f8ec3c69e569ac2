* ---------------------------------------------------------------------------
* behavioural.spice   fitted oscillator and divider for the settling run
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Shared functions
* ---------------------------------------------------------------------------
* The supply is floored at 0.1 V so that the first operating-point
* iteration, with every node at 0 V, divides by nothing.
.func fit_rail(s)     {max(s, 0.1)}
.func fit_level(v, s) {0.5 * (1 + tanh(40 * (v / fit_rail(s) - 0.5)))}

* ---------------------------------------------------------------------------
* Oscillator and divider
* ---------------------------------------------------------------------------
* mirrored takes the drains of the oscillator's source mirrors, copied by
* the bench with the rest of its input side, and vsense reads the current
* that would feed the ring. The frequency is the band's fitted curve in that
* current, around current0. Phase is integrated against fcentre, in output
* cycles, so the node stays within some tens of cycles of zero and keeps its
* precision.
*
* The divider counts from the release. Its first rising edge comes divide
* cycles and the measured latency after run. The measured divider and
* buffer delay acts as a first-order lag of the same time on the phase.
.subckt osc_fit VDD VSS run mirrored divclk
+ f0=1e9 current0=100u slope=1e13 curve=0 fcentre=1e9 divide=20
+ delay=0.5n latency=0.5n trun=0 edge=100p rout=1k

* ring current
vsense  mirrored VSS  0

* frequency in GHz
bfreq   freq    VSS   V = max(0.1, 1e-9 * (f0 + slope * (i(vsense) - current0)
+                                   + curve * (i(vsense) - current0) * (i(vsense) - current0)))

* release
brun    released VSS  V = fit_level(V(run, VSS), V(VDD, VSS))

* excess phase, in output cycles
bphase  VSS excess I = 1e-12 * V(released, VSS) * (1e9 * V(freq, VSS) - fcentre)
cphase  excess  VSS   1p
rphase  excess  VSS   1T

* divider delay, buffered so that its capacitor never loads the phase
bcopy   copied  VSS   V = V(excess, VSS)
rlag    copied  lagged {delay * 1e12}
clag    lagged  VSS   1p

* divided clock with real edges
bcount  count   VSS   V = (fcentre * max(time - trun - latency, 0) + V(lagged, VSS)) / divide
bwave   wave    VSS   V = V(VDD, VSS)
+                         * 0.5 * (1 + tanh(0.35 * divide / (fcentre * edge) * sin(2 * pi * V(count, VSS))))
+                         * 0.5 * (1 + tanh(40 * (V(count, VSS) - 0.5)))

* The 1 pF node gives the time-step control a charge to follow through each
* edge, which holds the edges within 1 ps of the phase at trtol=1. It adds
* a fixed 10 ps to the delay.
rshape  wave    shaped 10
cshape  shaped  VSS   1p
rout    shaped  divclk {rout}

.ends osc_fit

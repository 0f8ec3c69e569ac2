filter: loop filter capacitance at vctrl, small signal
* ---------------------------------------------------------------------------
* filter.sp   loop filter capacitance at vctrl
* ---------------------------------------------------------------------------
* Far below the filter zero (about 0.4 MHz) the impedance at vctrl is that
* of C1 and C2 in parallel, so the admittance at 1 kHz gives their sum.

* vctrl at Vmid
vdrive  vctrl  0 dc {0.85 * vdd / 1.8} ac 1

* filter
xlpf    vctrl  vc1 0 lpf

.control
set num_threads=1
ac lin 1 1k 1k
let capacitance_pf = mag(i(vdrive)) / (2 * pi * 1e3) * 1e12
print capacitance_pf
.endc
.end

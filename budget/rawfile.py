# ---------------------------------------------------------------------------
# rawfile.py   per-device noise spectra from ngspice ASCII raw files
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .phase import BudgetError


class NoiseFileError(BudgetError):
    pass


# BSIM4 noise generators that ngspice lists under each MOS device
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}

# share by which the devices may miss the total before the file counts as garbled
CLOSURE = 1e-3


@dataclass
class Spectra:
    """Output noise of one .noise analysis, one-sided, in V/rtHz of the output.

    devices maps an instance path (xcco.xmp_inv1) to its total, flicker maps
    it to the flicker part alone. referred is the noise referred to the
    analysis's input source (inoise_spectrum), where the file holds it.
    """
    frequency: np.ndarray
    total: np.ndarray
    devices: dict
    flicker: dict
    unnumbered: tuple = ()
    referred: np.ndarray = None

    def group(self, prefixes):
        """Summed power spectrum (V^2/Hz) of the instances that start with any prefix."""
        power = np.zeros_like(self.frequency)
        for name, density in self.devices.items():
            if name.startswith(tuple(prefixes)):
                power += density ** 2
        return power


def instance(body):
    """Instance path and part of a noise name, the onoise prefix already removed.

    m.xcco.xmp_inv1.msky130_fd_pr__pfet_01v8.id gives (xcco.xmp_inv1, id),
    r.xcco.xr_filt.rbody_1overf gives (xcco.xr_filt, 1overf), a top-level
    element rchannel_0_thermal gives (rchannel_0, thermal), and a device
    total gives an empty part.
    """
    tokens = body.split(".")
    if not all(tokens):
        raise NoiseFileError(f"noise name {body!r} is not a device")
    if len(tokens) == 1:
        name, _, part = body.rpartition("_")
        return (name, part) if name and part in ("1overf", "thermal") else (body, "")
    part = ""
    if tokens[-1] in MOS_PARTS and len(tokens) >= 3:
        part, tokens = tokens[-1], tokens[:-1]
    elif "_" in tokens[-1] and tokens[-1].rsplit("_", 1)[1] in ("1overf", "thermal"):
        part = tokens[-1].rsplit("_", 1)[1]
        tokens = tokens[:-1] + [tokens[-1].rsplit("_", 1)[0]]
    path = ".".join(tokens[1:-1]) or tokens[-1]
    return path, part


def read_noise(path):
    """Spectra of the noise1 plot of one .noise analysis, written by 'write' with filetype ascii.

    The analysis must have been run with a summary count, so that ngspice
    lists every device. The device totals must add up, in power, to the
    output spectrum, which catches a truncated or mixed-up file.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseFileError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values = lines.index("Values:")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    except (ValueError, StopIteration, IndexError):
        raise NoiseFileError(f"{path}: no raw-file header") from None
    if not any(line.startswith("Plotname: Noise Spectral Density") for line in lines[:start]):
        raise NoiseFileError(f"{path}: not a noise spectral density plot")
    names = [line.split()[1] for line in lines[start + 1:values] if line.split()]
    if len(names) != count or names[0] != "frequency":
        raise NoiseFileError(f"{path}: {len(names)} variables listed, {count} announced")

    # Each point is an index and the first value on one line, then one value a line.
    numbers = []
    for number, line in enumerate(lines[values + 1:], start=values + 2):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseFileError(f"{path}:{number}: {line.strip()!r} is not a number") from None
    if len(numbers) != count * points or points < 2:
        raise NoiseFileError(f"{path}: {len(numbers)} values, {count} x {points} expected")
    table = np.array(numbers).reshape(points, count)

    # inoise may be infinite where the input has no path to the output.
    # ngspice gives a MOS channel noise that is not a number at a few mV of
    # drain voltage with some of the kit's corner models (nfet_01v8 at ff and
    # -40 C), and leaves it out of the device's and the output's totals;
    # such a part is named in unnumbered, and any other one fails the file.
    output = [0] + [column for column, name in enumerate(names) if name.startswith("onoise")]
    unnumbered = []
    for column in output[1:]:
        values = table[:, column]
        if np.all(np.isnan(values)) and names[column].startswith("onoise."):
            device, part = instance(names[column][len("onoise."):])
            if part == "id":
                unnumbered.append(device)
                table[:, column] = 0.0
                continue
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseFileError(f"{path}: output noise is negative or not finite")
    if not np.all(np.isfinite(table[:, 0])):
        raise NoiseFileError(f"{path}: frequency is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseFileError(f"{path}: frequency does not rise")

    total, devices, flicker, referred = None, {}, {}, None
    for column, name in enumerate(names[1:], start=1):
        if name == "onoise_spectrum":
            total = table[:, column]
            continue
        if name == "inoise_spectrum":
            referred = table[:, column]
            continue
        if not name.startswith(("onoise.", "onoise_")):
            continue
        device, part = instance(name[len("onoise."):])
        power = table[:, column] ** 2
        if part == "":
            devices[device] = devices.get(device, 0.0) + power
        elif part == "1overf":
            flicker[device] = flicker.get(device, 0.0) + power
    if total is None:
        raise NoiseFileError(f"{path}: no onoise_spectrum")
    if not devices:
        raise NoiseFileError(f"{path}: no device spectra, run .noise with a summary count")
    summed = sum(devices.values())
    if np.any(np.abs(summed - total ** 2) > CLOSURE * total ** 2 + 1e-60):
        raise NoiseFileError(f"{path}: the device spectra do not add up to onoise_spectrum")
    unknown = set(flicker) - set(devices)
    if unknown:
        raise NoiseFileError(f"{path}: flicker of {sorted(unknown)[0]} without its total")
    return Spectra(frequency=frequency, total=total,
                   devices={name: np.sqrt(power) for name, power in devices.items()},
                   flicker={name: np.sqrt(power) for name, power in flicker.items()},
                   unnumbered=tuple(sorted(unnumbered)), referred=referred)

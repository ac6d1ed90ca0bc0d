# ----------------------------------------------------------------------------
# noise.py  integrated input-referred noise
# ----------------------------------------------------------------------------
import numpy as np

from .waves import MeasureError

BAND = (20.0, 10e3)


def integrated_rms(frequency, density, low=BAND[0], high=BAND[1]):
    """rms of a noise density (V/rtHz) from low to high; the sweep must span the band.

    Density squared is interpolated linearly in log frequency and integrated on a
    fine grid, which a coarse decade sweep of a flicker slope needs."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise MeasureError("frequency and density must be equal-length sweeps")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")
    if not (frequency[0] <= low and frequency[-1] >= high):
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density is negative or not finite")
    grid = np.geomspace(low, high, 4000)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


# -- shares of the band's noise ------------------------------------------------------
# ngspice prints each device's integrated input noise, then its parts: a MOS
# device as inoise_total.m.PATH and .PART, a resistor as inoise_total_r.PATH
# and _thermal, _1overf.
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RESISTOR_PARTS = {"thermal", "1overf"}
GROUPS = (("rc1_resistors", "r.xint1.xrc."), ("rc1_switches", "m.xint1.xrc."),
          ("ota1_resistors", "r.xint1.xota."), ("ota1_mos", "m.xint1.xota."))


def breakdown(path):
    """rms input noise (V) of each group of devices, flicker apart for ota1's
    transistors, from ngspice's 'print all' of an integrated noise plot."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    total, devices, flicker = None, {}, {}
    for line in lines:
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("inoise_total"):
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
        name = words[0][len("inoise_total"):]
        if not name:
            total = value
            continue
        separator, name = name[0], name[1:]
        head, _, part = name.rpartition("." if separator == "." else "_")
        if part in (MOS_PARTS if separator == "." else RESISTOR_PARTS):
            if part == "1overf":
                flicker[head] = value
        else:
            devices[name] = value
    if total is None or not devices:
        raise MeasureError(f"{path}: no integrated noise")
    shares = dict.fromkeys([g for g, _ in GROUPS] + ["ota1_flicker", "other"], 0.0)
    for name, value in devices.items():
        group = next((g for g, prefix in GROUPS if name.startswith(prefix)), "other")
        power = value ** 2
        if group == "ota1_mos":
            shares["ota1_flicker"] += flicker.get(name, 0.0) ** 2
            power -= flicker.get(name, 0.0) ** 2
        shares[group] += power
    if abs(sum(shares.values()) - total ** 2) > 1e-3 * total ** 2:
        raise MeasureError(f"{path}: the devices' noise does not add up to the total")
    return {name: float(np.sqrt(max(power, 0.0))) for name, power in shares.items()}, total

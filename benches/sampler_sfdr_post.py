#!/usr/bin/env python3
# Sampler SFDR from held samples

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.waveforms import read_waveforms  # noqa: E402

RECORD_NAME = "sampler_sfdr.txt"
LOG_NAME = "run.log"
SWITCH = Path(__file__).resolve().parent.parent / "spice" / "sar_bootstrap_switch.spice"

# Gate voltage bound of the thin-oxide MOS, SG13G2 process specification,
# sections 2.1 and 2.2
OXIDE_LIMIT = 1.65
COLUMNS = ("time", "v(track)", "v(outp)", "v(outn)")
SAMPLES = 64
HOLD_DELAY = 3e-9


def read_record(path):
    waves = read_waveforms(path)
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    record = {name: waves[name] for name in COLUMNS}
    if len(record["time"]) < 2:
        raise ValueError(f"{path}: {len(record['time'])} rows")
    if not all(np.all(np.isfinite(values)) for values in record.values()):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(record["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return record


def falling_edges(time, track):
    # Cross at mid-swing, interpolated between the two points around it
    middle = 0.5 * (track.min() + track.max())
    above = track > middle
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (track[index] - middle) / (track[index] - track[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def hold_samples(record, count=SAMPLES, delay=HOLD_DELAY):
    # Take the last frames and skip the earlier ones, while the boost capacitors charge
    time = record["time"]
    edges = falling_edges(time, record["v(track)"])
    if len(edges) < count + 1:
        raise ValueError(f"{len(edges)} track periods, {count + 1} needed")
    instants = edges[-count:] + delay
    if instants[-1] > time[-1]:
        raise ValueError("the record ends before the last hold sample")
    positive = np.interp(instants, time, record["v(outp)"])
    negative = np.interp(instants, time, record["v(outn)"])
    return positive - negative


def fold(bin_index, count):
    bin_index %= count
    return min(bin_index, count - bin_index)


def spectrum_figures(samples):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not np.all(np.isfinite(samples)):
        raise ValueError(f"{count} samples, at least 8 finite ones needed")

    # Power per bin of a coherent record, so no window
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    carrier = int(np.argmax(power))
    if power[carrier] <= 0.0:
        raise ValueError("no carrier in the samples")

    # Largest other bin
    others = power.copy()
    others[carrier] = 0.0
    spur = others.max()
    floor = power[carrier] * 1e-30
    sfdr = 10.0 * np.log10(power[carrier] / max(spur, floor))

    # Harmonics at their aliased bins
    def level(order):
        return 10.0 * np.log10(max(power[fold(order * carrier, count)], floor) / power[carrier])

    # Worst deviation from the best-fit sine and offset
    phasor = np.fft.rfft(samples)[carrier] * 2.0 / count
    phase = 2.0 * np.pi * carrier * np.arange(count) / count
    fitted = samples.mean() + np.real(phasor * np.exp(1j * phase))

    return {
        "sfdr_db": sfdr,
        "hd2_dbc": level(2),
        "hd3_dbc": level(3),
        "amplitude_v": abs(phasor),
        "fit_error_mv": 1000.0 * np.max(np.abs(samples - fitted)),
        "carrier_bin": carrier,
    }


def switch_devices(path=SWITCH):
    """Names of the MOS in the switch schematic, lower case."""
    names = re.findall(r"^(XM\w+)\s", Path(path).read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if not names:
        raise ValueError(f"{path}: no MOS instances")
    return [name.lower() for name in names]


def device_stress(text, devices):
    """Worst gate-source, gate-drain and drain-source voltage of each device over every switch."""
    worst = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "device_stress":
            continue
        try:
            if len(fields) != 6:
                raise ValueError
            values = [float(field) for field in fields[3:]]
            if not np.all(np.isfinite(values)):
                raise ValueError
        except ValueError:
            raise ValueError(f"unreadable stress line '{line.strip()}'") from None
        previous = worst.get(fields[2].lower(), (0.0, 0.0, 0.0))
        worst[fields[2].lower()] = tuple(max(old, new) for old, new in zip(previous, values))
    missing = [device for device in devices if device not in worst]
    if missing:
        raise ValueError(f"no terminal voltages for {', '.join(missing)}")
    return worst


def stress_figures(worst):
    """Largest gate and drain voltage over the devices, and the devices that carry them."""
    gate_device = max(worst, key=lambda device: max(worst[device][:2]))
    drain_device = max(worst, key=lambda device: worst[device][2])
    return gate_device, max(worst[gate_device][:2]), drain_device, worst[drain_device][2]


def main(arguments):
    if arguments:
        path = arguments[0]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], RECORD_NAME)
    else:
        raise ValueError("no record given and SIGNOFF_DIR is not set")

    print(f"reading {path}", file=sys.stderr)
    record = read_record(path)
    samples = hold_samples(record)
    print(f"took {len(samples)} hold samples", file=sys.stderr)
    figures = spectrum_figures(samples)
    print(f"carrier in bin {figures['carrier_bin']} of {len(samples)}", file=sys.stderr)

    for name in ("sfdr_db", "hd2_dbc", "hd3_dbc", "amplitude_v", "fit_error_mv"):
        print(f"{name} = {figures[name]:.4f}")

    # Terminal voltages of every switch device
    log = os.path.join(os.path.dirname(path), LOG_NAME)
    print(f"reading {log}", file=sys.stderr)
    with open(log) as handle:
        worst = device_stress(handle.read(), switch_devices())
    for device, (gate_source, gate_drain, drain_source) in sorted(worst.items()):
        flag = "  above the oxide limit" if max(gate_source, gate_drain, drain_source) > OXIDE_LIMIT else ""
        print(f"{device:12s} vgs {gate_source:.3f} V  vgd {gate_drain:.3f} V  vds {drain_source:.3f} V{flag}",
              file=sys.stderr)
    gate_device, gate, drain_device, drain = stress_figures(worst)
    print(f"largest gate voltage on {gate_device}, largest drain voltage on {drain_device}, "
          f"oxide limit {OXIDE_LIMIT} V", file=sys.stderr)
    print(f"stress_gate_v = {gate:.4f}")
    print(f"stress_drain_v = {drain:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"sampler_sfdr_post: {error}", file=sys.stderr)
        sys.exit(1)

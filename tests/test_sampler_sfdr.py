# Sampler SFDR post script

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
SCRIPT = os.path.join(BENCHES, "sampler_sfdr_post.py")
sys.path.insert(0, BENCHES)

import sampler_sfdr_post as post  # noqa: E402

COUNT = 64
CARRIER = 31


def tone(harmonics, amplitude=0.9, count=COUNT, carrier=CARRIER):
    index = np.arange(count)
    samples = amplitude * np.sin(2 * np.pi * carrier * index / count + 0.3)
    for order, dbc in harmonics.items():
        level = amplitude * 10 ** (dbc / 20)
        samples += level * np.sin(2 * np.pi * order * carrier * index / count + 0.7 * order)
    return samples


def write_record(path, samples, frames_before=2, polarity=1.0):
    # Build a track pulse of 16.7 ns per 100 ns frame with 100 ps edges
    period = 100e-9
    frames = len(samples) + frames_before
    time = np.arange(0.0, (frames + 1) * period, 50e-12)
    phase = (time - period) % period
    track = np.where((time >= period) & (phase < 16.7e-9), 1.2, 0.0)

    # Hold each value from its falling edge, track a wrong level before it
    value = np.zeros_like(time)
    for frame, sample in enumerate(np.concatenate([np.zeros(frames_before), samples])):
        fall = (frame + 1) * period + 16.7e-9
        value[(time >= fall) & (time < fall + period - 16.7e-9)] = sample
    value[track > 0.6] = 0.25
    with open(path, "w") as handle:
        handle.write(" time              v(track)          v(outp)           v(outn)\n")
        for row in zip(time, track, 0.45 + polarity * value / 2, 0.45 - polarity * value / 2):
            handle.write(" ".join(f"{number:.10e}" for number in row) + "\n")


def run_script(*arguments, directory=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                          text=True, env=environment)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        figures[name.strip()] = float(number)
    return figures


def test_harmonic_at_70_dbc():
    print("third harmonic at -70 dBc")
    figures = post.spectrum_figures(tone({3: -70.0}))
    assert figures["carrier_bin"] == CARRIER
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert figures["amplitude_v"] == pytest.approx(0.9, rel=1e-6)


def test_largest_spur_in_both_orders():
    print("harmonics at -70 and -76 dBc, then swapped")
    first = post.spectrum_figures(tone({2: -76.0, 3: -70.0}))
    second = post.spectrum_figures(tone({2: -70.0, 3: -76.0}))
    assert first["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert second["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert first["hd2_dbc"] == pytest.approx(-76.0, abs=0.1)
    assert second["hd2_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert second["hd3_dbc"] == pytest.approx(-76.0, abs=0.1)


def test_doubled_spur_costs_6_db():
    print("spur amplitude doubled against the carrier")
    figures = post.spectrum_figures(tone({3: -70.0 + 20 * np.log10(2)}))
    assert figures["sfdr_db"] == pytest.approx(70.0 - 6.02, abs=0.1)


def test_offset_does_not_count():
    print("large DC offset on the samples")
    figures = post.spectrum_figures(tone({3: -70.0}) + 0.3)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)


def test_fit_error_of_a_spur():
    print("fit error of a -40 dBc harmonic")
    figures = post.spectrum_figures(tone({3: -40.0}))
    assert figures["fit_error_mv"] == pytest.approx(9.0, rel=0.02)


def test_record_holds_after_the_falling_edge(tmp_path):
    print("hold samples from a synthetic record")
    samples = tone({3: -70.0})
    path = tmp_path / "record.txt"
    write_record(path, samples)
    held = post.hold_samples(post.read_record(path))
    assert np.allclose(held, samples, atol=1e-9)


def test_swapped_outputs_flip_the_samples(tmp_path):
    print("outputs swapped")
    samples = tone({})
    path = tmp_path / "record.txt"
    write_record(path, samples, polarity=-1.0)
    held = post.hold_samples(post.read_record(path))
    assert np.allclose(held, -samples, atol=1e-9)


def stress_log(devices, first=(1.2, 1.1, 0.9), second=(1.0, 1.3, 0.8)):
    """Deck output with two switches' terminal voltages for every device."""
    lines = ["Circuit: sampler_sfdr"]
    for side, values in (("p", first), ("n", second)):
        lines += [f"device_stress {side} {device} {values[0]} {values[1]} {values[2]}" for device in devices]
    return "\n".join(lines) + "\n"


def test_script_prints_sfdr(tmp_path):
    print("whole script on a synthetic record and deck log")
    write_record(tmp_path / post.RECORD_NAME, tone({3: -70.0}))
    (tmp_path / post.LOG_NAME).write_text(stress_log(post.switch_devices()))
    result = run_script(directory=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert figures["stress_gate_v"] == pytest.approx(1.3)
    assert figures["stress_drain_v"] == pytest.approx(0.9)


def test_stress_worst_in_both_orders():
    print("worst terminal voltage per device whichever switch carries it")
    devices = ["xmsample", "xmtop"]
    for first, second in (((1.2, 1.1, 0.9), (1.0, 1.7, 0.8)), ((1.0, 1.7, 0.8), (1.2, 1.1, 0.9))):
        worst = post.device_stress(stress_log(devices, first, second), devices)
        assert worst["xmsample"] == pytest.approx((1.2, 1.7, 0.9))
        assert post.stress_figures(worst)[1] == pytest.approx(1.7)


def test_stress_names_the_device():
    print("the device with the largest gate voltage is named")
    text = ("device_stress p xmsample 1.2 1.1 0.5\n"
            "device_stress p xmpon 1.7 0.2 0.3\n"
            "device_stress p xmcascode 0.4 0.3 1.5\n")
    worst = post.device_stress(text, ["xmsample", "xmpon", "xmcascode"])
    assert post.stress_figures(worst) == ("xmpon", pytest.approx(1.7), "xmcascode", pytest.approx(1.5))


def test_stress_of_a_missing_device_fails():
    print("a switch device without terminal voltages must fail")
    with pytest.raises(ValueError, match="xmtop"):
        post.device_stress(stress_log(["xmsample"]), ["xmsample", "xmtop"])


def test_garbled_stress_line_fails():
    print("a stress line that cannot be read must fail")
    with pytest.raises(ValueError, match="unreadable"):
        post.device_stress("device_stress p xmsample 1.2 nan?\n", ["xmsample"])
    with pytest.raises(ValueError, match="unreadable"):
        post.device_stress("device_stress p xmsample 1.2 nan 0.3\n", ["xmsample"])


def test_switch_schematic_lists_its_devices():
    print("device names read from the switch schematic")
    devices = post.switch_devices()
    assert "xmsample" in devices and "xmcharge" in devices
    assert len(devices) == len(set(devices))


def test_missing_log_fails(tmp_path):
    print("record without the deck's log")
    write_record(tmp_path / post.RECORD_NAME, tone({3: -70.0}))
    result = run_script(directory=tmp_path)
    assert result.returncode != 0


def test_missing_record_fails(tmp_path):
    print("no record")
    result = run_script(directory=tmp_path)
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout


def test_no_directory_fails():
    print("no SIGNOFF_DIR")
    result = run_script()
    assert result.returncode != 0


def test_garbled_record_fails(tmp_path):
    print("garbled record")
    path = tmp_path / post.RECORD_NAME
    path.write_text(" time v(track) v(outp) v(outn)\n0 1 2 x\nnot a number at all\n")
    result = run_script(directory=tmp_path)
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout


def test_missing_column_fails(tmp_path):
    print("record without v(outn)")
    path = tmp_path / post.RECORD_NAME
    path.write_text(" time v(track) v(outp)\n0 0 0\n1e-9 0 0\n")
    result = run_script(directory=tmp_path)
    assert result.returncode != 0


def test_short_record_fails(tmp_path):
    print("record with too few frames")
    write_record(tmp_path / post.RECORD_NAME, tone({})[:40])
    result = run_script(directory=tmp_path)
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout

"""Coherent tone spectrum"""
import numpy as np

RECORD = 4096
SAMPLE_RATE = 10e6


def is_prime(number):
    if number < 2 or int(number) != number:
        return False
    number = int(number)
    return all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))


def coherent_cycles(count=RECORD, sample_rate=SAMPLE_RATE, frequency=None):
    """Prime number of tone cycles in a record, and the tone frequency (Hz).

    Without a frequency the tone is the largest prime below count / 2, just
    under Nyquist. With one, it is the prime nearest to that frequency, the
    lower one on a tie.
    """
    if int(count) != count or count < 8:
        raise ValueError(f"record of {count} samples")
    if not np.isfinite(sample_rate) or sample_rate <= 0:
        raise ValueError(f"sample rate {sample_rate} Hz")
    count = int(count)
    if frequency is None:
        target = count / 2
        candidates = [cycles for cycles in range(count // 2 - 1, 1, -1) if is_prime(cycles)]
    else:
        if not np.isfinite(frequency) or not 0 < frequency < sample_rate / 2:
            raise ValueError(f"tone at {frequency} Hz is not below Nyquist")
        target = frequency * count / sample_rate
        candidates = sorted((cycles for cycles in range(2, (count + 1) // 2) if is_prime(cycles)),
                            key=lambda cycles: (abs(cycles - target), cycles))
    if not candidates:
        raise ValueError(f"no prime number of cycles in {count} samples")
    cycles = candidates[0]
    return cycles, cycles * sample_rate / count


def tone_amplitude(full_scale, level_dbfs):
    """Peak amplitude (V) of a tone at a level relative to a full scale in Vpp."""
    return 0.5 * full_scale * 10 ** (level_dbfs / 20)


def tone(amplitude, cycles, count=RECORD, phase=0.3):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * index / count + phase)


def spectrum_figures(record, cycles=None):
    """SNDR, SFDR (dB) and ENOB of a coherent record of codes or voltages.

    The record holds a whole number of tone cycles, so no window is used. The
    tone is the given bin or else the largest bin above DC. Every other bin
    but DC counts as noise and distortion.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 16:
        raise ValueError("a record of at least 16 samples is needed")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds values that are not finite")
    count = record.size

    # take the one-sided power per bin
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0

    # find the tone bin
    if cycles is None:
        cycles = int(np.argmax(power))
    elif int(cycles) != cycles or not 0 < cycles < count / 2:
        raise ValueError(f"tone bin {cycles} outside 1 to {count // 2 - 1}")
    cycles = int(cycles)
    signal = power[cycles]
    if signal <= 0:
        raise ValueError("the record holds no tone")

    # sum noise and distortion, find the largest spur
    others = power.copy()
    others[cycles] = 0.0
    if others.sum() <= 0:
        raise ValueError("the record holds no noise, so its SNDR is undefined")
    sndr = 10 * np.log10(signal / others.sum())
    sfdr = 10 * np.log10(signal / others.max())
    return {
        "sndr_db": float(sndr),
        "sfdr_db": float(sfdr),
        "enob": float((sndr - 1.76) / 6.02),
        "tone_bin": cycles,
        "spur_bin": int(np.argmax(others)),
    }

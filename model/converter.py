"""Converter model"""
from dataclasses import dataclass

import numpy as np

from model.array import GROUPS, MSB_SECTION, LSB_SECTION, design_array

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
BITS = 10

# Frame timing: the switch opens about 0.6 ns after TRACK falls, and each
# decision integrates about 0.5 ns into its evaluation phase, which begins
# half a CLK cycle after TRACK falls
CLOCK_PERIOD = 8.3333e-9
SWITCH_OPENS_AFTER_TRACK = 0.6e-9
DECISION_AFTER_TRACK = 4.67e-9


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _vector(name, values, count=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a list of numbers")
    if count is not None and array.size != count:
        raise ValueError(f"{name} has {array.size} values, {count} expected")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def _weights(name, values):
    weights = _vector(name, values, len(GROUPS))
    if np.any(weights <= 0):
        raise ValueError(f"{name} must be positive")
    return weights


@dataclass(eq=False)
class Parameters:
    """Block figures that set the model.

    weights_p and weights_n are the top-plate steps per volt of bottom-plate
    step of M16, M8, M4, M2, M1, L8, L4, L2 and L1 of each side (MSB first,
    dimensionless). vref is in V. sampled_capacitance is that of one side (F)
    and sets the kT/C noise, sqrt(kT/C) on each side. temperature is in deg C.
    offsets (V) are the comparator's input-referred offsets measured at
    offset_common_modes (V). comparator_noise is the input-referred noise of
    one decision (V rms). input_offset (V differential) is added to every
    sample, and input_common_mode (V) is the common mode that both inputs
    are sampled about. input_feedthrough is the top-plate step per volt of
    input step through the open sampling switch.

    A decision is P higher when VP - VN - offset(cm) + noise > 0, with cm the
    mean of the two top plates at that decision. A positive offset therefore
    means that the comparator needs VP - VN above the offset to decide P
    higher. The offset is interpolated linearly in cm and held at the end
    values outside the measured range.
    """

    weights_p: np.ndarray
    weights_n: np.ndarray
    vref: float
    sampled_capacitance: float
    temperature: float
    offset_common_modes: np.ndarray
    offsets: np.ndarray
    comparator_noise: float
    input_offset: float = 0.0
    input_common_mode: float = 0.45
    input_feedthrough: float = 0.0

    def __post_init__(self):
        self.weights_p = _weights("weights_p", self.weights_p)
        self.weights_n = _weights("weights_n", self.weights_n)
        self.vref = _finite("vref", self.vref)
        self.sampled_capacitance = _finite("sampled_capacitance", self.sampled_capacitance)
        self.temperature = _finite("temperature", self.temperature)
        self.comparator_noise = _finite("comparator_noise", self.comparator_noise)
        self.input_offset = _finite("input_offset", self.input_offset)
        self.input_common_mode = _finite("input_common_mode", self.input_common_mode)
        self.input_feedthrough = _finite("input_feedthrough", self.input_feedthrough)
        if self.vref <= 0:
            raise ValueError(f"vref {self.vref} V")
        if self.sampled_capacitance <= 0:
            raise ValueError(f"sampled_capacitance {self.sampled_capacitance} F")
        if self.temperature <= -ZERO_CELSIUS:
            raise ValueError(f"temperature {self.temperature} C")
        if self.comparator_noise < 0:
            raise ValueError(f"comparator_noise {self.comparator_noise} V")

        # sort the offset table by common mode
        common_modes = _vector("offset_common_modes", self.offset_common_modes)
        offsets = _vector("offsets", self.offsets, common_modes.size)
        order = np.argsort(common_modes)
        common_modes, offsets = common_modes[order], offsets[order]
        if np.any(np.diff(common_modes) <= 0):
            raise ValueError("offset_common_modes holds a common mode twice")
        self.offset_common_modes = common_modes
        self.offsets = offsets

    @property
    def full_scale(self):
        return full_scale(self.weights_p, self.weights_n, self.vref)

    @property
    def lsb(self):
        return lsb(self.weights_p, self.weights_n, self.vref)


@dataclass(eq=False)
class Conversion:
    """Codes, energy drawn from VREF (J) and the common mode at D9 to D0 (V) of every sample."""

    codes: np.ndarray
    energy: np.ndarray
    common_modes: np.ndarray


def full_scale(weights_p, weights_n, vref):
    """Differential full scale (Vpp) of the end-point line.

    The first transition (code 0 to 1) lies at -VREF times the sum of the N
    weights and the last (1022 to 1023) at +VREF times the sum of the P
    weights. They are 1022 LSB apart, and the full scale is 1024 LSB.
    """
    positive = _weights("weights_p", weights_p)
    negative = _weights("weights_n", weights_n)
    vref = _finite("vref", vref)
    if vref <= 0:
        raise ValueError(f"vref {vref} V")
    return vref * (positive.sum() + negative.sum()) * 2 ** BITS / (2 ** BITS - 2)


def lsb(weights_p, weights_n, vref):
    return full_scale(weights_p, weights_n, vref) / 2 ** BITS


def offset_at(parameters, common_mode):
    """Comparator offset (V) at the given common modes."""
    return np.interp(common_mode, parameters.offset_common_modes, parameters.offsets)


def kt_c_noise(parameters):
    """Sampled noise of one side (V rms)."""
    kelvin = parameters.temperature + ZERO_CELSIUS
    return np.sqrt(BOLTZMANN * kelvin / parameters.sampled_capacitance)


def _samples(samples):
    samples = np.atleast_1d(np.asarray(samples, dtype=float))
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("samples must be a list of differential inputs")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold values that are not finite")
    return samples


def decision_times(after=0.0):
    """Time (s) from TRACK falling, less after, to the integration of each of D9 to D0."""
    return DECISION_AFTER_TRACK - after + CLOCK_PERIOD * np.arange(BITS)


def sample(samples, parameters, generator=None):
    """Top-plate voltages (P, N) just after sampling, with kT/C noise when a generator is given."""
    samples = _samples(samples)
    difference = samples + parameters.input_offset
    positive = parameters.input_common_mode + difference / 2
    negative = parameters.input_common_mode - difference / 2
    if generator is not None:
        sigma = kt_c_noise(parameters)
        positive = positive + sigma * generator.standard_normal(samples.size)
        negative = negative + sigma * generator.standard_normal(samples.size)
    return positive, negative


class _Switching:
    """Charge that VREF delivers into one side as its bottom plates fall."""

    def __init__(self, side, vref, count):
        self.network = side.network()
        self.vref = vref
        self.connected = np.zeros((count, len(self.network.driven)), dtype=bool)
        for node in MSB_SECTION + LSB_SECTION[:-1] + ("vref",):
            self.connected[:, self.network.driven_index(node)] = True

    def ground(self, group, switched):
        column = self.network.driven_index(group)
        change = np.zeros(self.connected.shape)
        change[switched, column] = -self.vref
        self.connected[switched, column] = False
        return self.vref * self.network.charge_into(change, self.connected)


def convert(samples, parameters, noise=True, seed=1, array=None, input_changes=None):
    """Convert differential input samples (V) as the circuit does.

    Each top plate samples its input about input_common_mode, with kT/C
    noise when noise is on. D9 is decided on the sampled charge alone. After
    each of D9 to D1 the higher side grounds its next group, so both top
    plates are followed in absolute terms and every decision sees its own
    common mode, offset and, with noise on, comparator noise. The code is the
    sum of D_i 2^i in offset binary, D_i = 1 when P is higher. Noise is drawn
    from a numpy Generator seeded with seed.

    The decisions use the given weights. The energy drawn from VREF during
    the nine switching steps comes from the charges of an array network. When
    no array is given, it is the design's nominal array scaled so that its
    sampled capacitance equals parameters.sampled_capacitance. Restoring the
    bottom plates and the LSB node to VREF while the next sample is tracked
    is not counted.

    input_changes, when given, holds for every sample the change of the
    differential input (V) from its sampling instant to each of D9 to D0. The
    open switches pass input_feedthrough of it onto the plates, half to each
    with opposite signs, for that decision only.
    """
    samples = _samples(samples)
    changes = np.zeros((samples.size, BITS))
    if input_changes is not None:
        changes = np.asarray(input_changes, dtype=float)
        if changes.shape != (samples.size, BITS) or not np.all(np.isfinite(changes)):
            raise ValueError(f"input_changes must be {samples.size} x {BITS} finite values")
    generator = np.random.default_rng(seed) if noise else None
    positive, negative = sample(samples, parameters, generator)
    if array is None:
        array = design_array().scaled_to(parameters.sampled_capacitance)
    switching_p = _Switching(array.positive, parameters.vref, samples.size)
    switching_n = _Switching(array.negative, parameters.vref, samples.size)

    codes = np.zeros(samples.size, dtype=np.int64)
    energy = np.zeros(samples.size)
    common_modes = np.zeros((samples.size, BITS))
    for decision in range(BITS):
        # decide at this decision's common mode
        common_mode = 0.5 * (positive + negative)
        common_modes[:, decision] = common_mode
        difference = (positive - negative - offset_at(parameters, common_mode)
                      + parameters.input_feedthrough * changes[:, decision])
        if generator is not None:
            difference = difference + parameters.comparator_noise * generator.standard_normal(samples.size)
        higher = difference > 0
        codes |= higher.astype(np.int64) << (BITS - 1 - decision)
        if decision == BITS - 1:
            break

        # ground the next group of the higher side
        group = GROUPS[decision]
        positive = positive - parameters.vref * parameters.weights_p[decision] * higher
        negative = negative - parameters.vref * parameters.weights_n[decision] * ~higher
        energy += switching_p.ground(group, higher) + switching_n.ground(group, ~higher)

    return Conversion(codes, energy, common_modes)


def parameters_from_array(array, vref=0.9, temperature=27.0, offset_common_modes=(0.45,),
                          offsets=(0.0,), comparator_noise=0.0, input_offset=0.0,
                          input_common_mode=0.45):
    """Parameters with the weights and the mean sampled capacitance of an array."""
    return Parameters(array.positive.weights(), array.negative.weights(), vref,
                      array.sampled_capacitance(), temperature, offset_common_modes, offsets,
                      comparator_noise, input_offset, input_common_mode)

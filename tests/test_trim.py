import math

import numpy as np
import pytest

from eskewsampler import trim as trimming
from eskewsampler.measure import rms, timing_skew
from eskewsampler.record import TRIM_TONE, channel_samples
from eskewsampler.trim import CODE_MAX, CODE_MID, CODE_MIN, TrimError, trim
from synth import macro_record

AGREEMENT = 0.1
KT_C_NOISE = 0.29


def weights(lsb, carries=None):
    """Bit weights of a DAC whose step into bit b is lsb plus carries[b] (mV)."""
    carries = carries or {}
    result = []
    for bit in range(7):
        result.append(lsb + carries.get(bit, 0.0) + sum(result))
    return result


class Channel:
    """One channel's offset against its code: untrimmed at mid code, a DAC of seven bit weights."""

    def __init__(self, untrimmed, lsb=0.33, carries=None, bits=None):
        self.untrimmed = untrimmed
        self.bits = bits if bits is not None else weights(lsb, carries)

    def dac(self, code):
        return sum(weight for bit, weight in enumerate(self.bits) if (code >> bit) & 1)

    def offset(self, code):
        return self.untrimmed + self.dac(code) - self.dac(CODE_MID)


class SimulatedTester:
    """Reads each channel's offset at its code, with seeded noise a round and chosen faults."""

    def __init__(self, channels, noise=0.0, seed=1, mid_error=None):
        self.channels = channels
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.mid_error = mid_error or {}
        self.codes = None
        self.rounds = 0
        self.writes = []

    def set_codes(self, codes):
        assert len(codes) == len(self.channels)
        assert all(CODE_MIN <= code <= CODE_MAX for code in codes)
        if codes != self.codes:
            self.writes.append(list(codes))
        self.codes = list(codes)

    def read_offsets(self):
        self.rounds += 1
        values = []
        for index, (channel, code) in enumerate(zip(self.channels, self.codes)):
            value = channel.offset(code) + self.random.normal(0.0, self.noise) if self.noise else channel.offset(code)
            if code == CODE_MID and len(self.writes) == 1:
                value += self.mid_error.get(index, 0.0)
            values.append(value)
        return values

    def true_offsets(self, codes):
        return [channel.offset(code) for channel, code in zip(self.channels, codes)]


def linear(offsets, lsb):
    """Channels of an ideal DAC whose zero lies at offsets / lsb codes from code 63.5."""
    steps = lsb if isinstance(lsb, list) else [lsb] * len(offsets)
    return [Channel(offset + step / 2, step) for offset, step in zip(offsets, steps)]


OFFSETS = [0.3, -0.3, 11.0, -11.0, 0.0, 2.5, -6.2, 8.8]


def finished_or_refused(tester, channel):
    """The trim's outcome: its result with every kept offset checked, or the refusal, which must name channel."""
    try:
        result = trim(tester, AGREEMENT)
    except TrimError as error:
        assert f"channel {channel}" in str(error)
        return None
    for true in tester.true_offsets(result.codes):
        assert abs(true) <= trimming.KEPT_LIMIT + 1e-9
    return result


# Ideal DACs

@pytest.mark.parametrize("corner_lsb", [0.25, 0.33, 0.5])
def test_trim_reaches_half_a_step(corner_lsb):
    print(f"trim: ideal DACs of {corner_lsb} mV a code bracket every channel within half a step")
    tester = SimulatedTester(linear(OFFSETS, corner_lsb))
    result = trim(tester, AGREEMENT)
    for offset, code, final in zip(OFFSETS, result.codes, result.offsets_mv):
        assert abs(final) <= corner_lsb / 2 + 1e-9
        assert code == pytest.approx(63.5 - offset / corner_lsb, abs=0.5 + 1e-9)
    assert result.lsb_mv == pytest.approx([corner_lsb] * 8)
    assert result.neighbour_reads == 1
    assert tester.rounds == 2 + 1 + 2 + 1


def test_trim_with_a_step_of_each_size_per_channel():
    print("trim: a different step in every channel")
    steps = [0.25, 0.5, 0.33, 0.41, 0.25, 0.3, 0.45, 0.5]
    result = trim(SimulatedTester(linear(OFFSETS, steps)), AGREEMENT)
    for step, final in zip(steps, result.offsets_mv):
        assert abs(final) <= step / 2 + 1e-9


def test_trim_signs_of_large_offsets():
    print("trim: a positive offset takes a code under mid, a negative one over it")
    result = trim(SimulatedTester(linear([11.0, -11.0] * 4, 0.33)), AGREEMENT)
    assert result.codes[0] < CODE_MID < result.codes[1]
    assert result.untrimmed_mv[0] > 0 > result.untrimmed_mv[1]


@pytest.mark.parametrize("at_mid, kept", [(0.1, 64), (0.23, 63), (-0.1, 64), (-0.23, 65)])
def test_trim_keeps_the_smaller_of_the_bracket_in_either_order(at_mid, kept):
    print(f"trim: {at_mid:+.2f} mV at mid code keeps code {kept}, the smaller read of its bracket")
    result = trim(SimulatedTester([Channel(at_mid, 0.33) for _ in range(8)]), AGREEMENT)
    assert result.codes == [kept] * 8
    assert result.offsets_mv == pytest.approx([Channel(at_mid, 0.33).offset(kept)] * 8)
    assert abs(result.offsets_mv[0]) == pytest.approx(min(abs(at_mid), 0.33 - abs(at_mid)))


def test_far_channels_step_while_bracketed_ones_hold():
    print("trim: bracketed channels hold their codes while channel 6, two codes off, takes another neighbour read")
    channels = linear([0.0] * 8, 0.33)

    # Channel 6 reads 0.62 mV high at mid code, so its computed code lands two codes under its zero
    tester = SimulatedTester(channels, mid_error={6: 0.62})
    result = trim(tester, AGREEMENT)
    assert result.neighbour_reads == 2
    computed, first, second = tester.writes[2:]
    assert (computed[6], first[6], second[6]) == (62, 63, 64)
    for channel in range(8):
        if channel != 6:
            assert (computed[channel], first[channel], second[channel]) == (64, 63, 64)
            assert result.codes[channel] == 64
    assert abs(tester.true_offsets(result.codes)[6]) <= 0.165 + 1e-9


# Range edges

def test_trim_ends_at_the_range_edges_within_the_mark():
    print("trim: channels that end at codes 0 and 127 within 0.5 mV finish there")
    lsb = 0.33
    offsets = [0.3 + 63.5 * lsb, -0.3 - 63.5 * lsb] + [0.0] * 6
    result = trim(SimulatedTester(linear(offsets, lsb)), AGREEMENT)
    assert result.codes[:2] == [CODE_MIN, CODE_MAX]
    assert result.offsets_mv[:2] == pytest.approx([0.3, -0.3])


def test_trim_refuses_channels_past_the_range_edges():
    print("trim: channels 30 mV off end at codes 0 and 127 and are refused by name")
    with pytest.raises(TrimError) as refused:
        trim(SimulatedTester(linear([30.0, -30.0] + [0.0] * 6, 0.33)), AGREEMENT)
    text = str(refused.value)
    assert f"channel 0 best code 0 leaves {30.0 - 0.33 * 63.5:+.3f} mV" in text
    assert f"channel 1 best code 127 leaves {-30.0 + 0.33 * 63.5:+.3f} mV" in text
    assert "channel 2" not in text


# Carry steps

@pytest.mark.parametrize("position", [0.02, 0.25, 0.5, 0.75, 0.98])
def test_carry_step_of_1_34_lsb_at_47_48_finishes(position):
    print(f"trim: channel 5's zero at {position:.2f} of a 1.34 LSB step at the 47/48 carry")
    lsb = 0.37
    carry = 0.34 * lsb
    channels = [Channel(0.0, lsb) for _ in range(8)]

    # Place channel 5's zero inside its own carry step into bit 4
    dac = Channel(0.0, lsb, {4: carry})
    below = dac.offset(47)
    channels[5] = Channel(-below - position * 1.34 * lsb, lsb, {4: carry})
    assert channels[5].offset(47) < 0 < channels[5].offset(48)
    tester = SimulatedTester(channels)
    result = trim(tester, AGREEMENT)
    assert result.codes[5] in (47, 48)
    assert abs(result.offsets_mv[5]) <= 1.34 * lsb / 2 + 1e-9

    # Half an LSB is no pass mark: the kept offset may pass it and still finish
    assert max(abs(value) for value in result.offsets_mv) <= trimming.KEPT_LIMIT


@pytest.mark.parametrize("position, refused", [(0.2, False), (0.4, False), (0.5, True), (0.6, False)])
def test_wide_carry_step_raises_only_beyond_the_mark(position, refused):
    print(f"trim: a 3.5 LSB step at the 47/48 carry, zero at {position:.1f} of it, refused: {refused}")
    lsb = 0.33
    carry = 2.5 * lsb
    dac = Channel(0.0, lsb, {4: carry})
    channels = [Channel(0.0, lsb) for _ in range(8)]
    channels[2] = Channel(-dac.offset(47) - position * 3.5 * lsb, lsb, {4: carry})
    kept = min(position, 1 - position) * 3.5 * lsb
    assert kept > lsb / 2
    if refused:
        with pytest.raises(TrimError, match="channel 2 best code (47|48) leaves"):
            trim(SimulatedTester(channels), AGREEMENT)
    else:
        result = trim(SimulatedTester(channels), AGREEMENT)
        assert abs(result.offsets_mv[2]) == pytest.approx(kept)


@pytest.mark.parametrize("step", [3.0, -3.0])
@pytest.mark.parametrize("untrimmed", [-12.0, -4.0, -1.5, -0.5, 0.2, 0.8, 1.5, 2.5, 4.0, 12.0])
def test_3_mv_step_at_mid_code_brackets_or_raises(step, untrimmed):
    print(f"trim: a step of {step:+.0f} mV from code 63 to 64 on channel 3, untrimmed {untrimmed:+.1f} mV")
    channels = [Channel(1.0, 0.33) for _ in range(8)]
    channels[3] = Channel(untrimmed, 0.33, {6: step - 0.33})
    assert channels[3].offset(64) - channels[3].offset(63) == pytest.approx(step)
    finished_or_refused(SimulatedTester(channels), 3)


def test_3_mv_step_at_mid_code_with_the_zero_inside_is_refused():
    print("trim: channel 3's zero inside a 3 mV step at the 63/64 carry is refused, naming the channel")
    channels = [Channel(1.0, 0.33) for _ in range(8)]
    channels[3] = Channel(1.5, 0.33, {6: 3.0 - 0.33})
    with pytest.raises(TrimError, match="channel 3") as refused:
        trim(SimulatedTester(channels), AGREEMENT)
    assert "channel 2" not in str(refused.value)


# Faulty channels and reads

def test_a_channel_that_moves_the_wrong_way_is_refused():
    print("trim: channel 5 whose offset falls as its code rises is refused by name")
    channels = linear(OFFSETS, 0.33)
    channels[5] = Channel(2.5, bits=[-weight for weight in weights(0.33)])
    with pytest.raises(TrimError, match="channel 5 moves the wrong way") as refused:
        trim(SimulatedTester(channels), AGREEMENT)
    assert "channel 4" not in str(refused.value)


@pytest.mark.parametrize("offset", [2.5, -2.5, 0.0])
def test_a_stuck_channel_is_refused(offset):
    print(f"trim: channel 2 whose DAC does not step ({offset:+.1f} mV) is refused by name")
    channels = linear(OFFSETS, 0.33)
    channels[2] = Channel(offset, bits=[0.0] * 7)
    with pytest.raises(TrimError, match="channel 2 is stuck") as refused:
        trim(SimulatedTester(channels), AGREEMENT)
    assert "channel 3" not in str(refused.value)


@pytest.mark.parametrize("error", [1.0, -1.0])
@pytest.mark.parametrize("untrimmed", [-9.0, -3.0, -0.4, 0.0, 0.4, 3.0, 9.0])
def test_a_mid_read_1_mv_off_brackets_or_raises(error, untrimmed):
    print(f"trim: channel 4's mid read {error:+.0f} mV off at {untrimmed:+.1f} mV")
    channels = [Channel(value, 0.31, {4: 0.1, 6: -0.08}) for value in [untrimmed] * 8]
    finished_or_refused(SimulatedTester(channels, mid_error={4: error}), 4)


def test_a_mid_read_1_mv_off_on_every_channel():
    print("trim: every mid read 1 mV off is refused or bracketed, never a silent wrong code")
    channels = [Channel(value, 0.31) for value in OFFSETS]
    tester = SimulatedTester(channels, mid_error={channel: 1.0 for channel in range(8)})
    try:
        result = trim(tester, AGREEMENT)
    except TrimError as error:
        assert "computed read: channel" in str(error)
        return
    assert all(abs(value) <= trimming.KEPT_LIMIT for value in tester.true_offsets(result.codes))


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_single_sample_noise_is_refused(seed):
    print(f"trim: kT/C noise of one held sample (0.29 mV a round, seed {seed}) is refused, naming the channel")
    tester = SimulatedTester(linear(OFFSETS, 0.33), noise=KT_C_NOISE, seed=seed)
    with pytest.raises(TrimError, match=r"channel \d moved \d\.\d{3} mV") as refused:
        trim(tester, AGREEMENT)
    assert "between its rounds" in str(refused.value)


def test_rounds_that_disagree_name_each_channel():
    print("trim: rounds of the mid read 0.2 mV apart on channels 1 and 6 name both")

    class Drifting(SimulatedTester):
        def read_offsets(self):
            values = super().read_offsets()
            if self.rounds == 2:
                values[1] += 0.2
                values[6] -= 0.15
            return values

    with pytest.raises(TrimError) as refused:
        trim(Drifting(linear(OFFSETS, 0.33)), AGREEMENT)
    text = str(refused.value)
    assert text.startswith("mid read: channel 1 moved 0.200 mV, channel 6 moved 0.150 mV")
    assert "channel 0" not in text


def test_neighbour_reads_are_bounded_by_count():
    print("trim: a channel that never brackets is refused after the neighbour reads' count")

    class Creeping(SimulatedTester):
        def read_offsets(self):
            values = super().read_offsets()
            if len(self.writes) > 3:
                values[7] = 1.0
            return values

    with pytest.raises(TrimError, match=f"channel 7 .* not bracketed after {trimming.NEIGHBOUR_READS} reads"):
        trim(Creeping(linear([0.0] * 8, 0.33)), AGREEMENT)


def test_agreement_must_be_positive():
    print("trim: an agreement of zero is refused")
    with pytest.raises(TrimError, match="agreement"):
        trim(SimulatedTester(linear(OFFSETS, 0.33)), 0.0)


class GarbledTester(SimulatedTester):
    def __init__(self, garble):
        super().__init__(linear(OFFSETS, 0.33))
        self.garble = garble

    def read_offsets(self):
        values = super().read_offsets()
        return self.garble(values)


@pytest.mark.parametrize("garble, message", [
    (lambda values: values[:7], "7 offsets"),
    (lambda values: values + [0.0], "9 offsets"),
    (lambda values: None, "no offsets"),
    (lambda values: ["0.1"] + values[1:], "not a number"),
    (lambda values: [math.nan] + values[1:], "nan"),
    (lambda values: values[:3] + [math.inf] + values[4:], "inf"),
    (lambda values: [True] + values[1:], "not a number"),
])
def test_garbled_tester_data_raises(garble, message):
    print(f"trim: garbled tester output refused ({message})")
    with pytest.raises(trimming.TesterError, match=message):
        trim(GarbledTester(garble), AGREEMENT)


# Seeded dice

# Untrimmed offset over the channels (mean, sigma in mV) as measured on the drawn core: before the feed
# shields (CI dice at tt, four held-out dice at ff_hot), and after them (eight hand-run dice at tt, the
# 8-die records at ss_cold and ff_hot)
DICE = {"tt, first drawn core": (5.0, 3.5), "ff_hot, first drawn core": (10.7, 3.8), "tt, shielded feeds": (0.34, 2.38),
        "ss_cold, shielded feeds": (-0.10, 1.35), "ff_hot, shielded feeds": (0.55, 3.95)}
SEEDS = {corner: 2024 + index for index, corner in enumerate(DICE)}


def draw_die(random, mean, sigma):
    channels = []
    for _ in range(8):
        lsb = random.uniform(0.28, 0.37)
        carries = {bit: random.uniform(-0.34, 0.34) * lsb for bit in range(1, 7)}
        channels.append(Channel(random.normal(mean, sigma), lsb, carries))
    return channels


@pytest.mark.parametrize("corner", DICE)
def test_1000_seeded_dice(corner):
    mean, sigma = DICE[corner]
    random = np.random.default_rng(SEEDS[corner])
    noise = KT_C_NOISE / math.sqrt(trimming.ROUND_SAMPLES)
    counts = {"within 0.5 mV": 0, "within 1 mV": 0, "refused": 0}
    reasons = {}
    worst = 0.0
    for die in range(1000):
        channels = draw_die(random, mean, sigma)
        tester = SimulatedTester(channels, noise=noise, seed=die)
        try:
            result = trim(tester, AGREEMENT)
        except TrimError as error:
            counts["refused"] += 1
            reason = "kept offset" if "best code" in str(error) else str(error).split(":")[0]
            reasons[reason] = reasons.get(reason, 0) + 1
            continue
        true = max(abs(value) for value in tester.true_offsets(result.codes))
        worst = max(worst, true)
        assert true <= 1.0, f"die {die} keeps {true:.3f} mV without an error"
        counts["within 0.5 mV"] += true <= 0.5
        counts["within 1 mV"] += true <= 1.0
    print(f"trim: 1000 dice at {corner} (untrimmed {mean} mV, sigma {sigma} mV, {trimming.ROUND_SAMPLES} samples a round): "
          + ", ".join(f"{share} {count / 10:.1f} %" for share, count in counts.items())
          + f", largest kept {worst:.3f} mV, refused by " + (", ".join(f"{key} {value}" for key, value in reasons.items())
                                                            or "none"))
    assert counts["within 1 mV"] + counts["refused"] == 1000
    if corner != "ff_hot, first drawn core":
        assert counts["refused"] <= 10


# The trim bench's tone record

def test_trim_bench_reads_a_known_skew_from_its_tone_record():
    print("trim bench: known skews of a tone record come back from the fit")
    delays = [1.0e-12, -1.0e-12, 0.5e-12, 0, 0, 0, 0, -0.5e-12]
    start = 150e-9
    table, _ = macro_record(stop=start + 80e-9, hz=TRIM_TONE.hz, delays=delays, offsets=[0.002] * 8)
    samples = channel_samples(table, first=start, count=TRIM_TONE.samples)
    deviations = timing_skew([pair[0] for pair in samples], [pair[1] for pair in samples], TRIM_TONE.hz)
    mean = sum(delays) / 8
    assert deviations == pytest.approx([delay - mean for delay in delays], abs=0.05e-12)
    assert rms(deviations) == pytest.approx(math.sqrt(sum((d - mean) ** 2 for d in delays) / 8), abs=0.01e-12)

# ----------------------------------------------------------------------------
# test_review_cases.py: review case R1 as a numpy model
# ----------------------------------------------------------------------------

import numpy as np

# Case R1 of the design review (table 1): the sndr row never tests the sampling
# switch with a moving input. The switch is not built yet, so the case is shown
# on a model of its own: a tracking delay that grows with the square of each
# side's distance from mid-supply, 0.5 ns at the rails, on a full-scale sine.

FS_HZ    = 20e6
N_POINTS = 64
BIN      = 31                   # 31/64 x 20 MHz = 9.6875 MHz, near Nyquist
VDD_V    = 1.8


def sndr_db(codes: np.ndarray) -> float:
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[BIN]
    return 10 * np.log10(signal / (spectrum.sum() - signal))


def held_codes(delay_at_rail_ns: float) -> np.ndarray:
    """Codes of an ideal 8-bit converter on a coherent sine held with the tracking delay."""
    t_s = np.arange(N_POINTS) / FS_HZ
    amplitude_v = 0.999 * VDD_V / 2
    f_hz = BIN / N_POINTS * FS_HZ
    sides = []
    for sense in (+1, -1):
        def side_v(time_s):
            return VDD_V / 2 + sense * amplitude_v * np.sin(2 * np.pi * f_hz * time_s)
        delay_s = delay_at_rail_ns * 1e-9 * ((side_v(t_s) - VDD_V / 2) / (VDD_V / 2)) ** 2
        sides.append(side_v(t_s - delay_s))
    vd_v = sides[0] - sides[1]
    return np.clip(np.floor(vd_v / (2 * VDD_V / 256)) + 128, 0, 255)


def test_r1_ideal_sampling_meets_sndr():
    # ideal 8-bit quantiser on this record: about 49.4 dB
    assert sndr_db(held_codes(0.0)) > 49.0


def test_r1_half_ns_tracking_delay_fails_sndr():
    # 0.5 ns at the rails takes the record under the specification's 46 dB SNDR row
    assert sndr_db(held_codes(0.5)) < 46.0


def test_r1_third_harmonic_is_the_cause():
    # the error is odd in the signal: the third harmonic (bin 93, folded to 64 - 93 % 64 = 29) grows
    codes = held_codes(0.5)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    ideal = np.abs(np.fft.rfft(held_codes(0.0) - held_codes(0.0).mean())) ** 2
    assert spectrum[29] > 10 * ideal[29]

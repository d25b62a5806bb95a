# ============================================================================
# model.py    Linear model of the timing channel, from sensor charge to HIT
# ============================================================================
"""The channel as its equations.

    sensor    i(t)      triangle of 15 uA peak at 11 fC, 455 ps rise, 1.01 ns fall
    TIA       Z_T(s) =  R_T / (1 + s / (Q w0) + s^2 / w0^2)          two poles
    follower  A_F(s) =  A_F / (1 + s / w_F)                           gain and its pole
    FOUT      v(t)   =  baseline + L^-1{ Z_T(s) A_F(s) I(s) }
    noise     sigma^2 = integral of S_FOUT(f) df, 100 kHz to 10 GHz    (.noise density at FOUT)
    crossing  v(t_x) =  VTH - V_os,            VTH = baseline + 20 mV
    jitter    sigma_t = sigma / v'(t_th),      v(t_th) = VTH, as the jitter rows define it
    HIT       t_hit  =  t_x + t_d(V_od),       V_od = peak - (VTH - V_os)
    delay     t_d    =  t_0 + k / V_od^n                             disc delay against overdrive
    fall      v(t_f) =  VTH - V_os,            t_f > t_x             FOUT on its way down
    HIT fall  t_e    =  t_f + t_df(V_od)
    fall law  t_df   =  t_0f + k_f / V_od^n_f                        own fit, same pulse train
    width     T      =  t_e - t_hit                                  time over threshold (TOT)
    corrected t_c    =  t_hit - w(T)                                 w: lla.walk_correction's cubic

V_os is the disc's offset as the offset bench gives it: the VTH at which HIT flips with FOUT at
rest, less the rest level; a positive one fires early. Times are from the start of the sensor
pulse. The model's w is fitted on its own T and t_hit at the calibration charges and judged at
the held-out ones, as the walk bench does on the transistors. Every parameter comes from a block
simulation at the same corner and mode (lla.model_bench), never from a constant typed in here;
the constants below are the specification's sensor pulse and threshold.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import signal

from . import rules, walk_correction
from .waveform import MeasureError, crossings

# Sensor pulse of the specification: 15 uA peak at 11 fC, 455 ps rise, 1.01 ns fall
PEAK_CURRENT = 15e-6
REFERENCE_CHARGE = 11e-15
RISE = 455e-12
FALL = 1.01e-9
THRESHOLD = 20e-3                   # VTH above the FOUT baseline
STEP = 1e-12                        # time grid of the model waveform
SPAN = 6e-9                         # from the pulse start, past the peak and the HIT edge


def sensor_current(time, charge):
    """The triangular sensor current, scaled with the charge; its area is the charge."""
    peak = PEAK_CURRENT * charge / REFERENCE_CHARGE
    rising = np.clip(time / RISE, 0, 1)
    falling = np.clip(1 - (time - RISE) / FALL, 0, 1)
    return peak * np.where(time < RISE, rising, falling) * (time >= 0)


def sensor_spectrum(frequency, charge=REFERENCE_CHARGE):
    """I(s) of the triangle at s = j 2 pi f, in A/Hz: two ramps, the second turning it down."""
    s = 2j * np.pi * np.asarray(frequency, float)
    peak = PEAK_CURRENT * charge / REFERENCE_CHARGE
    delayed = np.exp(-s * RISE)
    return peak * ((1 - delayed) / RISE - delayed * (1 - np.exp(-s * FALL)) / FALL) / s ** 2


@dataclass
class Channel:
    r_t: float                      # TIA transimpedance in the band of the pulse, ohm
    f0: float                       # TIA natural frequency of the two poles, Hz
    q: float                        # TIA quality factor of the two poles
    a_f: float                      # follower gain
    f_f: float                      # follower pole, Hz
    baseline: float = 0.0           # FOUT at rest, V
    offset: float = 0.0             # disc offset V_os: HIT flips at VTH = FOUT + V_os, so it fires at VTH - V_os
    delay: tuple = (0.0, 0.0, 1.0)  # t_0 (s), k (s V^n), n of the disc delay
    fall_delay: tuple = (0.0, 0.0, 1.0)   # t_0f, k_f, n_f of the disc's fall delay, same units
    noise_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(0))   # V/rtHz at FOUT

    # ------------------------------------------------------------------------
    # Transfer functions
    # ------------------------------------------------------------------------

    def poles(self):
        """The TIA's two poles in rad/s: real for Q <= 1/2, a complex pair above."""
        w0 = 2 * np.pi * self.f0
        return np.roots([1 / w0 ** 2, 1 / (self.q * w0), 1])

    def transimpedance(self, frequency):
        s, w0 = 2j * np.pi * np.asarray(frequency), 2 * np.pi * self.f0
        return self.r_t / (1 + s / (self.q * w0) + s ** 2 / w0 ** 2)

    def follower(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return self.a_f / (1 + s / (2 * np.pi * self.f_f))

    def system(self, follower=True):
        """Z_T(s) A_F(s), or Z_T(s) alone, as one rational function in ohms."""
        w0, wf = 2 * np.pi * self.f0, 2 * np.pi * self.f_f
        tia = np.array([1 / w0 ** 2, 1 / (self.q * w0), 1])
        if not follower:
            return signal.lti([self.r_t], tia)
        return signal.lti([self.r_t * self.a_f], np.polymul(tia, [1 / wf, 1]))

    # ------------------------------------------------------------------------
    # Waveform, noise, timing
    # ------------------------------------------------------------------------

    def fout(self, charge, span=SPAN, step=STEP):
        """FOUT against time from the pulse start, for a charge in coulombs.

        The channel is linear, so the response to the reference charge is scaled; it is kept
        for as long as the parameters it was made with.
        """
        key = (self.r_t, self.f0, self.q, self.a_f, self.f_f, span, step)
        if getattr(self, "_unit", (None,))[0] != key:
            time = np.arange(0, span + step / 2, step)
            _, response, _ = signal.lsim(self.system(), sensor_current(time, REFERENCE_CHARGE), time)
            self._unit = (key, time, response)
        _, time, response = self._unit
        return time, self.baseline + response * charge / REFERENCE_CHARGE

    def tout_pulse(self, charge, span=SPAN, step=STEP):
        """TOUT less its rest level against time from the pulse start: Z_T alone."""
        time = np.arange(0, span + step / 2, step)
        _, response, _ = signal.lsim(self.system(follower=False), sensor_current(time, charge), time)
        return time, response

    def peak(self, charge):
        """Height of the FOUT pulse above its baseline."""
        _, wave = self.fout(charge)
        return wave.max() - self.baseline

    def noise(self):
        """Integrated FOUT noise, V rms, from the density of the block simulation."""
        if len(self.noise_frequency) < 2:
            raise MeasureError("the model has no noise density")
        return float(np.sqrt(np.trapezoid(self.noise_density ** 2, self.noise_frequency)))

    def threshold(self):
        """Where the disc fires: VTH, 20 mV above the baseline, less the disc's offset."""
        return self.baseline + THRESHOLD - self.offset

    def crossing(self, charge, level=None):
        """Time and slope of the first rise of FOUT through a level (the firing level unless
        given), or None where FOUT stays below it."""
        level = self.threshold() if level is None else level
        time, wave = self.fout(charge)
        if wave.max() < level:
            return None
        slope, edge = rules.slope_at(time, wave, level, 0)
        return edge, slope

    def jitter(self, charge):
        """Noise over slope at VTH, as the jitter rows define it; None where no HIT comes."""
        at_vth = self.crossing(charge, self.baseline + THRESHOLD)
        if self.crossing(charge) is None or at_vth is None:
            return None
        return self.noise() / at_vth[1]

    def overdrive(self, charge):
        """V_od: the FOUT peak over the firing level."""
        return self.baseline + self.peak(charge) - self.threshold()

    def disc_delay(self, overdrive):
        t0, k, n = self.delay
        return t0 + k / overdrive ** n

    def disc_fall_delay(self, overdrive):
        t0, k, n = self.fall_delay
        return t0 + k / overdrive ** n

    def arrival(self, charge):
        """HIT edge from the pulse start: the FOUT crossing plus the disc's delay at the overdrive."""
        crossing = self.crossing(charge)
        if crossing is None:
            return None
        return crossing[0] + self.disc_delay(self.overdrive(charge))

    def fall_crossing(self, charge):
        """t_f: FOUT back down through the firing level after t_x; None where it never rises."""
        rise = self.crossing(charge)
        if rise is None:
            return None
        time, wave = self.fout(charge)
        falls = crossings(time, wave, self.threshold(), "fall")
        falls = falls[falls > rise[0]]
        if not len(falls):
            raise MeasureError(f"FOUT at {charge * 1e15:.3g} fC stays over the firing level to the end of the model's {time[-1] * 1e9:.3g} ns")
        return float(falls[0])

    def fall(self, charge):
        """t_e = t_f + t_df(V_od): HIT's falling edge from the pulse start."""
        t_f = self.fall_crossing(charge)
        if t_f is None:
            return None
        return t_f + self.disc_fall_delay(self.overdrive(charge))

    def width(self, charge):
        """T = t_e - t_hit: HIT's time over threshold; None where no HIT comes."""
        t_hit, t_e = self.arrival(charge), self.fall(charge)
        if t_hit is None:
            return None
        if t_e <= t_hit:
            raise MeasureError(f"the model's HIT at {charge * 1e15:.3g} fC falls {(t_hit - t_e) * 1e12:.3g} ps before it rises")
        return t_e - t_hit

    def min_charge(self):
        """The charge below which FOUT does not reach the firing level, so no HIT comes."""
        return REFERENCE_CHARGE * (self.threshold() - self.baseline) / self.peak(REFERENCE_CHARGE)


# ----------------------------------------------------------------------------
# Walk correction
# ----------------------------------------------------------------------------

@dataclass
class CorrectedWalk:
    walk: np.polynomial.Polynomial  # w(T), seconds against seconds
    raw: float                      # peak to peak of the held-out arrivals, s
    residual: float                 # peak to peak of the held-out corrected arrivals, s


def corrected_walk(channel, calibration=walk_correction.CALIBRATION_FC, held_out=walk_correction.HELD_OUT_FC):
    """w(T) fitted on the model's widths and arrivals at the calibration charges (fC) and judged at
    the held-out ones. None where a charge of either set gives no HIT."""

    def timing(charges):
        arrivals = [channel.arrival(charge * 1e-15) for charge in charges]
        if None in arrivals:
            return None
        return np.array([channel.width(charge * 1e-15) for charge in charges]), np.array(arrivals)

    fitted, judged = timing(calibration), timing(held_out)
    if fitted is None or judged is None:
        return None
    walk = walk_correction.fit(*fitted)
    return CorrectedWalk(walk, float(np.ptp(judged[1])), walk_correction.residual_walk(walk, *judged))

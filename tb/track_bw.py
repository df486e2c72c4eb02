#!/usr/bin/env python3
"""Linearised bandwidth estimate of kabel-octa's bang-bang tracking loop.

Prints the numbers quoted in the header of rtl/kabel_track.sv (make -C tb bw).
Standard library only. The model, in the Laplace domain, with t the timing
error of core 2's zero crossing against the replica's mid-pulse edge:

  sampler   E[2*bb-1] = 2*Phi(t/sigma) - 1, slope Ks = 2/(sqrt(2*pi)*sigma)
            (P(bb=1) has the slope 1/(sqrt(2*pi)*sigma); the filter adds the
            sign 2*bb-1, which has twice that slope)
  filter    word rate = POL*GAIN*2^-FRAC*f_dec*E[sign], f_dec = 500 MHz
            decisions (GAIN in LSBs of the accumulator, FRAC bits below the
            14-bit word)
  word      integrator 1/s; one word LSB is K_DAC/64 of oscillator frequency
  DAC       sigma-delta transparent at low frequency, RC pole f_p = 2 MHz
  injection t = (df/f0) / (s + w_L), w_L = beta*f_ref (a share beta of the
            phase error removed each reference period; static offset
            (df/f0)*T_ref/beta as in the plan's oscillator section)
  latency   exp(-s*tau), tau = 24 ns (three CLK125 cycles: deserialiser,
            sign sum, sigma-delta register)

  L(s) = Ks*f_dec*GAIN*2^-FRAC*(K_DAC/64)/f0 * 1/s * 1/(1+s/w_p) * 1/(s+w_L) * exp(-s*tau)

Low-frequency crossover (s well below w_p and w_L, no latency):
  f_c ~= Ks*f_dec*GAIN*2^-FRAC*(K_DAC/64)*T_ref/(beta*f0) / (2*pi)
"""
import cmath
import math

F0 = 14e9          # oscillator, Hz
F_REF = 500e6      # reference, Hz
F_DEC = 500e6      # sampler decisions a second
F_P = 2e6          # DAC output pole, Hz
TAU = 24e-9        # loop latency, s
K_DAC = 1.345e6    # Hz per 8-bit DAC code: tune bench, tt, 2026-12-20 (band 16,
                   # 342.9 MHz over codes 0..255); the extracted oscillator will move it
K_DAC_STEEP = 3.45e6  # the steepest local figure met: 0.735 GHz/V near vtune 0.59 V in
                   # band 14 at tt (the loop bench's secant, sign-off run of 2239ce4)
                   # times 1.2 V / 256 a code
FRAC = 5           # kabel_track's default


# beta: the plan's 0.15-0.25, and the pre-run's measure of the built
# injection (loop bench, tt): 0.037 on the behavioural view
BETAS = (0.037, 0.15, 0.20, 0.25)


def loop_gain(f, gain, k_dac, beta, sigma):
    s = 2j * math.pi * f
    ks = 2.0 / (math.sqrt(2.0 * math.pi) * sigma)
    w_l = beta * F_REF
    return (ks * F_DEC * gain * k_dac / 64.0 / F0 / s / (1 + s / (2 * math.pi * F_P))
            / (s + w_l) * cmath.exp(-s * TAU))


def phase_deg(f, beta):
    """Unwrapped phase of loop_gain in degrees."""
    w = 2 * math.pi * f
    return (-90.0 - math.degrees(math.atan(f / F_P)) - math.degrees(math.atan(w / (beta * F_REF)))
            - math.degrees(w * TAU))


def solve(gain, k_dac, beta, sigma):
    lo, hi = 1e2, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(loop_gain(mid, gain, k_dac, beta, sigma)) > 1:
            lo = mid
        else:
            hi = mid
    f_c = lo
    pm = 180.0 + phase_deg(f_c, beta)

    def closed(f):
        lg = loop_gain(f, gain, k_dac, beta, sigma)
        return abs(lg / (1 + lg))

    f = 1e3
    while closed(f) > 1 / math.sqrt(2) and f < 1e10:
        f *= 1.0005
    approx = (2.0 / (math.sqrt(2 * math.pi) * sigma) * F_DEC * gain * k_dac / 64.0
              * (1 / F_REF) / (beta * F0) / (2 * math.pi))
    return f_c, pm, f, approx


def sigma_for(gain, k_dac, beta, limit=1e6):
    """Smallest sigma for which the closed-loop -3 dB bandwidth is under limit."""
    lo, hi = 1e-15, 1e-10
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if solve(gain, k_dac, beta, mid)[2] < limit:
            hi = mid
        else:
            lo = mid
    return hi


def main():
    lsb = K_DAC / 64.0
    print("K_DAC = %.4g MHz/code (tune, tt), word LSB = %.4g kHz" % (K_DAC / 1e6, lsb / 1e3))
    print("the product: GAIN 1, FRAC %d (a decision step of 2^-%d word LSB)" % (FRAC, FRAC))
    print("k_dac_mhz beta sigma_ps step_khz f_c_approx_mhz f_c_mhz pm_deg f_3db_mhz")
    for k_dac in (K_DAC, K_DAC_STEEP):
        for beta in (0.15, 0.20, 0.25):
            for sigma in (0.1e-12, 0.25e-12, 1.0e-12):
                g = 1.0 / 2 ** FRAC
                f_c, pm, f3, approx = solve(g, k_dac, beta, sigma)
                f3_txt = "%9.3f" % (f3 / 1e6) if pm > 0 else " unstable"
                print("%9.3f %5.3f %8.2f %8.3f %14.3f %7.3f %6.1f %s"
                      % (k_dac / 1e6, beta, sigma * 1e12, g * k_dac / 64 / 1e3, approx / 1e6,
                         f_c / 1e6, pm, f3_txt))
    print("FRAC 0 (the first cut, a decision step of one word LSB):")
    print("gain beta sigma_ps step_khz f_c_approx_mhz f_c_mhz pm_deg f_3db_mhz")
    for gain in (1, 2, 8):
        for beta in BETAS:
            for sigma in (0.1e-12, 0.25e-12, 0.5e-12, 1.0e-12):
                f_c, pm, f3, approx = solve(gain, K_DAC, beta, sigma)
                # With a negative phase margin the linear loop is unstable
                # (in the bang-bang loop: a limit cycle): no bandwidth.
                f3_txt = "%9.3f" % (f3 / 1e6) if pm > 0 else " unstable"
                print("%4d %5.3f %8.2f %8.2f %14.3f %7.3f %6.1f %s"
                      % (gain, beta, sigma * 1e12, gain * lsb / 1e3, approx / 1e6,
                         f_c / 1e6, pm, f3_txt))
    for gain in (1, 8):
        for beta in BETAS:
            print("gain %d beta %.3f: sigma for f_3db < 1 MHz >= %.3f ps"
                  % (gain, beta, sigma_for(gain, K_DAC, beta) * 1e12))


if __name__ == "__main__":
    main()

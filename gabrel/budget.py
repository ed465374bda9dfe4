import argparse
import math
import re

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
UNIT = 500e-12
TARGET_ERROR_RATE = 1e-12
RIPPLE_LIMIT = 0.4

# latch input node, tt (channel bench: couple 167.4 fF; its receiver stand-in: 25 fF a side)
COUPLING_CAPACITANCE = 167.4e-15
INPUT_CAPACITANCE = 25e-15

# termination, 50 ohm a side in parallel with the driver's 50 ohm, through the coupling divider (channel bench 0.870)
TERMINATION_OHMS = 25.0
COUPLING_DIVIDER = 0.870
PAD_BANDWIDTH = 5e9

# pulse_rx input pair and loads (spice/pulse_rx.spice: 360 uA tail, about 970 ohm loads)
PAIR_CURRENT = 180e-6
PAIR_GM_OVER_ID = 12.0
GAMMA = 1.0
LOAD_OHMS = 970.0
LATCH_NOISE_BANDWIDTH = 5.2e9

# sampling clock, rms
HOST_CLOCK_JITTER = 1.0e-12
DELAY_STAGE_JITTER = 0.15e-12
DELAY_STAGES = 8
CLOCK_DRIVER_JITTER = 0.3e-12


def q_function(x):
    """Tail probability of the standard normal distribution."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def log10_q(x):
    """log10 of Q(x), by the asymptotic series where Q underflows."""
    if x < 30.0:
        return math.log10(q_function(x))
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi))) / math.log(10)


def inverse_q(probability):
    if not 0.0 < probability < 0.5:
        raise ValueError(f"probability {probability} must lie between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if q_function(middle) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ktc_noise(capacitance, temperature=TEMPERATURE):
    """rms voltage of kT/C on one node."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def white_noise(density_squared, bandwidth):
    return math.sqrt(density_squared * bandwidth)


def noise_terms():
    """Input-referred rms noise at the latch input (V, differential), by source."""
    four_kt = 4 * BOLTZMANN * TEMPERATURE
    gm = PAIR_GM_OVER_ID * PAIR_CURRENT
    node = COUPLING_CAPACITANCE + INPUT_CAPACITANCE
    return {
        "bias resistors, kT/C of the input nodes": math.sqrt(2) * ktc_noise(node),
        "termination": math.sqrt(2) * COUPLING_DIVIDER * white_noise(four_kt * TERMINATION_OHMS, PAD_BANDWIDTH),
        "latch input pair": white_noise(2 * four_kt * GAMMA / gm, LATCH_NOISE_BANDWIDTH),
        "latch loads": white_noise(2 * four_kt / (gm * gm * LOAD_OHMS), LATCH_NOISE_BANDWIDTH),
    }


def jitter_terms():
    """rms sampling-clock jitter (s), by source."""
    return {
        "forwarded clock at the host": HOST_CLOCK_JITTER,
        "delay line": DELAY_STAGE_JITTER * math.sqrt(DELAY_STAGES),
        "clock driver": CLOCK_DRIVER_JITTER,
    }


def total(terms):
    return math.sqrt(sum(value * value for value in terms.values()))


def model_noise_mv():
    return total(noise_terms()) * 1e3


def model_jitter_ps():
    return total(jitter_terms()) * 1e12


def error_rate(voltage_margin, timing_margin, noise, jitter, ripple_pp=0.0, offset_per_volt=0.0,
               timing_per_volt=0.0):
    """Q-function estimate a bit: the margins less the ripple's peak excursion, against the rms noise and jitter."""
    if noise <= 0 or jitter <= 0:
        raise ValueError("noise and jitter must be positive")
    voltage = voltage_margin - abs(offset_per_volt) * ripple_pp / 2
    timing = timing_margin - abs(timing_per_volt) * ripple_pp / 2
    if voltage <= 0 or timing <= 0:
        return 0.5
    return min(0.5, q_function(voltage / noise) + q_function(timing / jitter))


def log10_error_rate(voltage_margin, timing_margin, noise, jitter, ripple_pp=0.0, offset_per_volt=0.0,
                     timing_per_volt=0.0):
    if noise <= 0 or jitter <= 0:
        raise ValueError("noise and jitter must be positive")
    voltage = voltage_margin - abs(offset_per_volt) * ripple_pp / 2
    timing = timing_margin - abs(timing_per_volt) * ripple_pp / 2
    if voltage <= 0 or timing <= 0:
        return math.log10(0.5)
    high, low = sorted((log10_q(voltage / noise), log10_q(timing / jitter)), reverse=True)
    return min(math.log10(0.5), high + math.log10(1 + 10 ** (low - high)))


def rate_text(log10_rate):
    exponent = math.floor(log10_rate)
    return f"{10 ** (log10_rate - exponent):.2f}e{exponent}"


def ripple_tolerance(voltage_margin, timing_margin, noise, jitter, offset_per_volt, timing_per_volt,
                     target=TARGET_ERROR_RATE, limit=RIPPLE_LIMIT):
    """Largest peak-to-peak ripple (V) up to the limit that keeps the estimate at the target, and whether the limit
    capped it; 0 when the quiet lane misses the target."""
    if error_rate(voltage_margin, timing_margin, noise, jitter) > target:
        return 0.0, False
    low, high = 0.0, limit
    if error_rate(voltage_margin, timing_margin, noise, jitter, high, offset_per_volt, timing_per_volt) <= target:
        return high, True
    for _ in range(100):
        middle = (low + high) / 2
        if error_rate(voltage_margin, timing_margin, noise, jitter, middle, offset_per_volt, timing_per_volt) <= target:
            low = middle
        else:
            high = middle
    return low, False


FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
CONTOUR = re.compile(r"^\s*contour\s+(\d+)\s+(\d+)\s+(\d+)\s*$")


def margins(text, params):
    """Voltage and timing margins (V, s) of a trained model run (tb/train.sv's printed lines).

    The voltage margin is the passing offset range either side of the trim at the chosen phase, one code short of
    the first failing code, and the timing margin half the eye width at the limiter output.
    """
    figures, contour = {}, {}
    for line in text.splitlines():
        match = CONTOUR.match(line)
        if match:
            contour[int(match.group(1))] = (int(match.group(2)), int(match.group(3)))
            continue
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled figure: {line}") from None
    for name in ("trained", "phase_code", "trim_code", "eye_width_ui"):
        if name not in figures:
            raise ValueError(f"the model run printed no {name}")
    if figures["trained"] != 1:
        raise ValueError("the model run did not train")
    phase = int(figures["phase_code"])
    if phase not in contour:
        raise ValueError(f"the model run printed no contour at phase {phase}")
    up, down = contour[phase]
    trim = int(figures["trim_code"])
    codes = min(up - 1 - trim, trim - down - 1)
    step = params["dac_unit_v"][0] / 8
    return max(codes, 0) * step, figures["eye_width_ui"] * UNIT / 2


def main():
    parser = argparse.ArgumentParser(description="link budget: noise and jitter behind the model's estimates")
    parser.add_argument("--params", help="model parameter file")
    parser.add_argument("--run", help="printed lines of a trained model run (tb/train.sv)")
    parser.add_argument("--ripple-mvpp", type=float, default=100.0)
    args = parser.parse_args()

    for name, value in noise_terms().items():
        print(f"noise {name}: {value * 1e3:.3f} mV rms")
    for name, value in jitter_terms().items():
        print(f"jitter {name}: {value * 1e12:.3f} ps rms")
    print(f"noise_mv = {model_noise_mv():.3f}")
    print(f"jitter_ps = {model_jitter_ps():.3f}")
    if not (args.params and args.run):
        return

    from . import characterise
    params = characterise.read_params(args.params)
    with open(args.run) as handle:
        voltage, timing = margins(handle.read(), params)
    noise, jitter = model_noise_mv() * 1e-3, model_jitter_ps() * 1e-12
    offset_per_volt = params["latch_offset_per_v"][0]
    timing_per_volt = params["clock_delay_per_v"][0] - params["data_ripple_delay_per_v"][0]
    print(f"voltage_margin_mv = {voltage * 1e3:.2f}")
    print(f"timing_margin_ps = {timing * 1e12:.1f}")
    print(f"error_rate_estimate_quiet = {rate_text(log10_error_rate(voltage, timing, noise, jitter))}")
    ripple = args.ripple_mvpp * 1e-3
    rate = log10_error_rate(voltage, timing, noise, jitter, ripple, offset_per_volt, timing_per_volt)
    print(f"error_rate_estimate_at_{args.ripple_mvpp:.0f}_mvpp = {rate_text(rate)}")
    tolerance, capped = ripple_tolerance(voltage, timing, noise, jitter, offset_per_volt, timing_per_volt)
    # a capped search found no edge, so its limit is printed only as a bound
    if capped:
        print("ripple_tolerance_estimate_mvpp = nan")
        print(f"ripple_tolerance_estimate_lower_bound_mvpp = {tolerance * 1e3:.0f}")
    else:
        print(f"ripple_tolerance_estimate_mvpp = {tolerance * 1e3:.0f}")
    print(f"ripple_tolerance_capped = {int(capped)}")


if __name__ == "__main__":
    main()

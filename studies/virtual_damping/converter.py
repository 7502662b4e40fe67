"""Phase noise and the virtual damping rate."""

import argparse
import math
import sys

BOLTZMANN = 1.380649e-23


def default_kelvin():
    """The command line's temperature, at which the paper's example gives S of 1.6e-8."""
    return 290.0


def number(name, value):
    """The value as a finite float, or a ValueError that names the input."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        parsed = float(value)
    except (ValueError, OverflowError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(parsed):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return parsed


def positive(name, value):
    parsed = number(name, value)
    if parsed <= 0:
        raise ValueError(f"{name} must be above zero, not {value!r}")
    return parsed


def in_range(value, inputs):
    if not math.isfinite(value) or value == 0:
        raise ValueError(f"{inputs} give a result out of the range of a float")
    return value


def damping_rate(pn_dbc, offset_hz):
    """Damping rate in 1/s from phase noise in dBc/Hz, Virtual Damping in Oscillators, equation (5)."""
    level = number("pn_dbc", pn_dbc)
    omega = 2 * math.pi * positive("offset_hz", offset_hz)
    try:
        damping = 10 ** (level / 10) * omega ** 2 / 2
    except OverflowError:
        damping = math.inf
    return in_range(damping, "pn_dbc and offset_hz")


def phase_noise(damping, offset_hz):
    """Phase noise in dBc/Hz from the damping rate in 1/s, the same equation (5) turned round."""
    rate = positive("damping", damping)
    omega = 2 * math.pi * positive("offset_hz", offset_hz)

    # Logarithms keep a huge offset from overflowing omega squared
    return 10 * (math.log10(2 * rate) - 2 * math.log10(omega))


def narrowing(capacitance, amplitude, q_unloaded, q_loaded, kelvin):
    """Linewidth narrowing ratio S, Virtual Damping in Oscillators, equation (16)."""
    capacitance = positive("capacitance", capacitance)
    amplitude = positive("amplitude", amplitude)
    q_unloaded = positive("q_unloaded", q_unloaded)
    q_loaded = positive("q_loaded", q_loaded)
    kelvin = positive("kelvin", kelvin)
    ratio = 2 / amplitude ** 2 * (BOLTZMANN * kelvin / capacitance) * (q_unloaded / q_loaded)
    return in_range(ratio, "capacitance, amplitude, q_unloaded, q_loaded and kelvin")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"converter: {message}", file=sys.stderr)
        raise SystemExit(2)


def parser():
    top = Parser(prog="converter.py", description="Phase noise and the virtual damping rate of an oscillator.",
                 epilog="Write a negative value with an exponent as --dbc=-1.2e2, or after -- for a positional.")
    commands = top.add_subparsers(dest="command", required=True)

    convert = commands.add_parser("convert", help="phase noise to damping rate or back")
    convert.add_argument("offset_hz", metavar="OFFSET_HZ", help="offset from the carrier in Hz")
    given = convert.add_mutually_exclusive_group(required=True)
    given.add_argument("--dbc", help="phase noise in dBc/Hz, printed as the damping rate")
    given.add_argument("--damping", help="damping rate in 1/s, printed as the phase noise")

    ratio = commands.add_parser("narrowing", help="linewidth narrowing ratio S")
    ratio.add_argument("capacitance", metavar="CAPACITANCE", help="tank capacitance in F")
    ratio.add_argument("amplitude", metavar="AMPLITUDE", help="voltage amplitude in V")
    ratio.add_argument("q_unloaded", metavar="Q_UNLOADED", help="quality factor of the tank alone")
    ratio.add_argument("q_loaded", metavar="Q_LOADED", help="quality factor of the loaded tank")
    ratio.add_argument("--kelvin", default=default_kelvin(),
                       help=f"temperature in K, {default_kelvin():g} unless given")
    return top


def main(arguments=None):
    options = parser().parse_args(arguments)
    try:
        if options.command == "narrowing":
            figures = {"kelvin": number("kelvin", options.kelvin),
                       "narrowing": narrowing(options.capacitance, options.amplitude,
                                              options.q_unloaded, options.q_loaded, options.kelvin)}
        elif options.dbc is not None:
            figures = {"damping_per_s": damping_rate(options.dbc, options.offset_hz)}
        else:
            figures = {"phase_noise_dbc_hz": phase_noise(options.damping, options.offset_hz)}
    except ValueError as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

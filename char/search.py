"""Bisection in the ngspice control language"""

import re

STATE = ("s_guess", "s_width", "s_lo", "s_hi", "s_lo_known", "s_hi_known", "s_x", "s_ok", "s_mode", "s_count")
NAME = re.compile(r"[a-z]\w*")


def declarations(keys, scratch=()):
    """Lines that make every search variable and point result r_KEY before the first transient.

    A vector made before any analysis lives in the const plot, which destroy all keeps, and let updates it from any
    later plot. A vector first made after a transient is lost with that transient's plot."""
    names = STATE + tuple(scratch) + tuple(result(key) for key in keys)
    for name in names:
        if not NAME.fullmatch(name):
            raise ValueError(f"{name!r} is no vector name")
    return [f"let {name} = 0" for name in names]


def result(key):
    return f"r_{key}"


def seconds(value):
    return f"{value * 1e-9:.9g}"


def limit(key, trial, resolution, iterations, guess, width, bounds, sign=1):
    """Lines that find one limit and print it as '@value KEY limit' and '@value KEY count', or print '@unresolved KEY'
    and stop the run when iterations transients have not resolved it.

    The trial lines run one transient at s_x (seconds) and set s_ok; with sign 1 they pass below the limit, with -1
    above it. guess is a time in ns, or an expression of earlier results r_KEY (seconds, times sign). The bracket
    of half-width width (ns) doubles on its failing side until it holds the limit, then halves down to resolution.
    A trial outside bounds (ns) stops the run too, because each doubling would also lengthen the transient."""
    if iterations < 3 or resolution <= 0 or width <= 0 or sign not in (1, -1) or not bounds[0] < bounds[1]:
        raise ValueError(f"{key}: a search needs a count of at least 3, a resolution, a bracket and bounds")
    low, high = sorted(sign * bound for bound in bounds)
    lines = [f"* search {key}", f"let s_guess = {guess if isinstance(guess, str) else seconds(sign * guess)}"]
    lines += [f"let s_width = {seconds(width)}", "let s_lo = s_guess - s_width", "let s_hi = s_guess + s_width",
              "let s_lo_known = 0", "let s_hi_known = 0", "let s_count = 0"]

    # pick the next trial: the low end, the high end, then the middle
    lines += [f"while s_count lt {iterations}",
              "  if s_lo_known = 0", "    let s_mode = 1", "    let s_x = s_lo",
              "  else",
              "    if s_hi_known = 0", "      let s_mode = 2", "      let s_x = s_hi",
              "    else",
              f"      if s_hi - s_lo le {seconds(resolution * 1.001)}", "        break", "      end",
              "      let s_mode = 3", "      let s_x = (s_lo + s_hi) / 2",
              "    end",
              "  end"]

    # stop at the bounds, then run the trial with the physical sign and widen or narrow the bracket
    lines += [f"  if (s_x lt {seconds(low)}) | (s_x gt {seconds(high)})",
              f'    echo "@unresolved {key} after $&s_count transients: it left {bounds[0]:g} to {bounds[1]:g} ns"',
              "    quit",
              "  end",
              f"  let s_x = {sign} * s_x"] + ["  " + line for line in trial] + [f"  let s_x = {sign} * s_x",
              "  let s_count = s_count + 1",
              "  if s_mode = 1",
              "    if s_ok", "      let s_lo_known = 1",
              "    else", "      let s_hi = s_lo", "      let s_hi_known = 1", "      let s_lo = s_lo - s_width",
              "      let s_width = 2 * s_width",
              "    end",
              "  end",
              "  if s_mode = 2",
              "    if s_ok", "      let s_lo = s_hi", "      let s_hi = s_hi + s_width", "      let s_width = 2 * s_width",
              "    else", "      let s_hi_known = 1",
              "    end",
              "  end",
              "  if s_mode = 3",
              "    if s_ok", "      let s_lo = s_x", "    else", "      let s_hi = s_x", "    end",
              "  end",
              "end"]

    # print the limit, or stop the run
    lines += [f"if s_lo_known & s_hi_known & (s_hi - s_lo le {seconds(resolution * 1.001)})",
              f"  let {result(key)} = s_lo", f"  let s_x = {sign} * s_lo",
              f'  echo "@value {key} limit $&s_x"', f'  echo "@value {key} count $&s_count"',
              "else",
              f'  echo "@unresolved {key} after $&s_count transients between $&s_lo and $&s_hi"',
              "  quit",
              "end"]
    return lines



def scan(key, trial, resolution, step, start, iterations, steps, bounds):
    """Lines that find the first failure of a trial, scanning up from start (ns) in steps of step (ns), and print
    the last passing point before it, as limit() prints. Where start fails, the bracket doubles downwards instead.
    A scan catches a failing stretch inside the passing side that a bisection would step over, so the limit holds
    at every step between start and it. steps caps the transients of the scan, and iterations those of the
    doubling and the bisection that follow."""
    if iterations < 3 or steps < 1 or resolution <= 0 or step <= 2 * resolution or not bounds[0] <= start < bounds[1]:
        raise ValueError(f"{key}: a scan needs counts, a step wider than the resolution, and a start inside its bounds")
    most = steps + iterations
    gone = f'echo "@unresolved {key} after $&s_count transients: it left {bounds[0]:g} to {bounds[1]:g} ns"'

    def run(at):
        return [f"let s_x = {at}", *trial, "let s_count = s_count + 1"]

    # run the start, then scan up from it while the trial passes
    lines = [f"* scan {key}", f"let s_lo = {seconds(start)}", f"let s_hi = {seconds(start)}", "let s_count = 0"]
    lines += run("s_lo")
    lines += ["if s_ok", f"while s_count le {steps}", f"let s_hi = s_lo + {seconds(step)}",
              f"if s_hi gt {seconds(bounds[1])}", gone, "quit", "end"]
    lines += run("s_hi")
    lines += ["if s_ok", "let s_lo = s_hi", "else", "break", "end", "end",
              "if s_ok", f'echo "@unresolved {key} after $&s_count transients: the scan found no failure"', "quit", "end"]

    # or double down from it while it fails
    lines += ["else", f"let s_width = {seconds(step)}", f"while s_count lt {most}", "let s_hi = s_lo",
              "let s_lo = s_hi - s_width", f"if s_lo lt {seconds(bounds[0])}", gone, "quit", "end"]
    lines += run("s_lo")
    lines += ["if s_ok", "break", "end", "let s_width = 2 * s_width", "end",
              "if s_ok eq 0", f'echo "@unresolved {key} after $&s_count transients: nothing below the start passed"',
              "quit", "end", "end"]

    # halve the bracket between the last pass and the first failure
    lines += [f"while (s_hi - s_lo gt {seconds(resolution * 1.001)}) & (s_count lt {most})",
              "let s_guess = (s_lo + s_hi) / 2"]
    lines += run("s_guess")
    lines += ["if s_ok", "let s_lo = s_guess", "else", "let s_hi = s_guess", "end", "end"]

    # print the limit, or stop the run
    lines += [f"if s_hi - s_lo le {seconds(resolution * 1.001)}",
              f"let {result(key)} = s_lo", "let s_x = s_lo",
              f'echo "@value {key} limit $&s_x"', f'echo "@value {key} count $&s_count"',
              "else", f'echo "@unresolved {key} after $&s_count transients between $&s_lo and $&s_hi"', "quit",
              "end"]
    return lines

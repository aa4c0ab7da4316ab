import argparse
import itertools
import sys

CELLS = 4
LOWEST, HIGHEST = 8, 31
KINDS = ("gated", "one-shot", "plain")  # the cell now, the first repair, the cell before either


def modulus_input(cell, modout, n4):
    """modin of a cell: the next cell's modout, through the range extension for the third."""
    if cell < 2:
        return modout[cell + 1]
    if cell == 2:
        return int(modout[3] or not n4)
    return 1


def clear(modout, q1, q2, n4, kind):
    for cell in reversed(range(CELLS)):
        if not modulus_input(cell, modout, n4):
            modout[cell] = 0
        if kind == "gated" and (q1[cell] or not q2[cell]):
            modout[cell] = 0


def output_rises(state, n, cycles, kind="gated"):
    """Input cycles at which the divider output rises, from a power-up state of (q1, q2, modout) per cell.

    Each cell updates on a rising edge of its own input, in ripple order, with the equations of the
    tspc23 cell. The output is the first cell's modout.
    """
    if kind not in KINDS:
        raise ValueError(f"no cell kind {kind}")
    if not LOWEST <= n <= HIGHEST:
        raise ValueError(f"N = {n} is outside {LOWEST} to {HIGHEST}")
    if len(state) != CELLS or any(len(cell) != 3 or set(cell) - {0, 1} for cell in state):
        raise ValueError(f"a power-up state needs (q1, q2, modout) of 0 or 1 for {CELLS} cells: {state}")
    program = [(n >> bit) & 1 for bit in range(5)]
    n4 = program[4]
    q1 = [cell[0] for cell in state]
    q2 = [cell[1] for cell in state]
    modout = [cell[2] for cell in state]
    if kind != "plain":
        clear(modout, q1, q2, n4, kind)

    rises, last = [], modout[0]
    for cycle in range(cycles):
        cell = 0
        while cell < CELLS:
            modin = modulus_input(cell, modout, n4)
            swallow = q2[cell] and modout[cell] and program[cell]
            new_q1 = int(not (q1[cell] or swallow))
            new_modout = int(modin and q1[cell])
            if kind == "one-shot":
                new_modout = int(new_modout and not modout[cell])
            rose = new_q1 and not q1[cell]
            q1[cell], q2[cell], modout[cell] = new_q1, q1[cell], new_modout
            if kind != "plain":
                clear(modout, q1, q2, n4, kind)
            if not rose:
                break
            cell += 1
        if modout[0] and not last:
            rises.append(cycle)
        last = modout[0]
    return rises


def irregular_periods(rises, n):
    """Output periods, counted from the first rise, before every later period is exactly n."""
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    if len(periods) < 4 or periods[-4:] != [n] * 4:
        raise ValueError(f"the output never settles to N = {n}: periods {periods}")
    count = len(periods)
    while count and periods[count - 1] == n:
        count -= 1
    return count


def worst(results):
    """The (state, irregular periods) with the most irregular periods, the first of equals."""
    if not results:
        raise ValueError("no power-up states")
    return max(results, key=lambda result: result[1])


def every_state(n, kind="gated"):
    cycles = 8 * n + 60
    results = []
    for bits in itertools.product((0, 1), repeat=3 * CELLS):
        state = tuple(bits[3 * cell:3 * cell + 3] for cell in range(CELLS))
        rises = output_rises(state, n, cycles, kind)
        results.append((state, irregular_periods(rises, n)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="divider output periods from every power-up state")
    parser.add_argument("n", nargs="*", type=int, default=list(range(LOWEST, HIGHEST + 1)))
    parser.add_argument("--cell", choices=KINDS, default="gated", help="cell equations to run")
    args = parser.parse_args(argv)

    for n in args.n:
        results = every_state(n, args.cell)
        state, count = worst(results)
        settled_first = sum(1 for _, periods in results if periods == 0)
        print(f"N {n}: worst {count} irregular periods, {settled_first} of {len(results)} states exact "
              f"from the first period, worst state {state}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"divider_states: {error}", file=sys.stderr)
        sys.exit(1)

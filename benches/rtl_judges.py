import math


class JudgeError(ValueError):
    pass


def _values(values, what):
    values = list(values)
    if not values:
        raise JudgeError(f"no {what} to judge")
    for value in values:
        if value is None or (isinstance(value, float) and math.isnan(value)):
            raise JudgeError(f"missing {what} among {len(values)}")
    return values


# CODES

def distinct_codes(codes):
    return sorted(set(_values(codes, "codes")))


def at_most_two_adjacent(codes):
    """True when the codes take one value or two neighbouring values."""
    visited = distinct_codes(codes)
    return len(visited) == 1 or (len(visited) == 2 and visited[1] - visited[0] == 1)


def code_moves(indices, codes):
    """(index, step) of every change of the code, where indices are input periods."""
    indices = _values(indices, "period indices")
    codes = _values(codes, "codes")
    if len(indices) != len(codes):
        raise JudgeError("period indices and codes differ in length")
    moves = []
    for position in range(1, len(codes)):
        if codes[position] != codes[position - 1]:
            moves.append((indices[position], codes[position] - codes[position - 1]))
    return moves


def shortest_gap(moves):
    """Fewest periods between two successive moves, or None for fewer than two moves."""
    if len(moves) < 2:
        return None
    return min(later[0] - earlier[0] for earlier, later in zip(moves, moves[1:]))


def last_same_way_pair(moves):
    """Index of the later move of the last two successive moves in one direction, or None."""
    found = None
    for earlier, later in zip(moves, moves[1:]):
        if (earlier[1] > 0) == (later[1] > 0):
            found = later[0]
    return found


# ERRORS

def worst(values):
    """The value of largest magnitude, sign kept; the first of equal magnitudes wins."""
    values = _values(values, "values")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def settled_from(times, errors, limit):
    """First time from which every error stays within limit, or None if the last is outside."""
    times = _values(times, "times")
    errors = _values(errors, "errors")
    if len(times) != len(errors):
        raise JudgeError("times and errors differ in length")
    if limit <= 0:
        raise JudgeError("limit must be positive")
    start = None
    for time, error in zip(times, errors):
        if abs(error) > limit:
            start = None
        elif start is None:
            start = time
    return start


def first_rise(times, levels, after=-math.inf):
    """First time after the given one at which a level goes from 0 to 1, or None."""
    times = _values(times, "times")
    levels = _values(levels, "levels")
    if len(times) != len(levels):
        raise JudgeError("times and levels differ in length")
    previous = None
    for time, level in zip(times, levels):
        if level not in (0, 1):
            raise JudgeError(f"level {level!r} is not 0 or 1")
        if time > after and level == 1 and previous == 0:
            return time
        previous = level
    return None


# FREQUENCY MONITOR

def scaled_count(input_hz, reg_hz):
    """Logic-clock cycles over 64 reg_clk cycles, divided by 8."""
    if input_hz <= 0 or reg_hz <= 0:
        raise JudgeError("frequencies must be positive")
    return input_hz / 4 * 64 / reg_hz / 8


def frequency_limits(reg_hz, low_hz=2.4e9, high_hz=3.2e9, margin=0.06):
    """FREQ_MIN and FREQ_MAX for the band with a relative margin on each side."""
    low = math.floor(scaled_count(low_hz, reg_hz) * (1 - margin))
    high = math.ceil(scaled_count(high_hz, reg_hz) * (1 + margin))
    if not 0 <= low < high <= 255:
        raise JudgeError(f"limits {low} and {high} do not fit the registers")
    return low, high


# DELAY TABLE

def largest_fine_step(table):
    """Largest delay step between neighbouring codes of a table linear between its codes."""
    if not table or 0 not in table or 127 not in table:
        raise JudgeError("delay table needs codes 0 and 127")
    codes = sorted(table)
    steps = [(table[high] - table[low]) / (high - low) for low, high in zip(codes, codes[1:])]
    if any(step <= 0 for step in steps):
        raise JudgeError("delay table is not rising")
    return max(steps)


def period_code(table, delay_ps):
    """Fractional code at which the table gives the delay, or None outside its range."""
    codes = sorted(table)
    for low, high in zip(codes, codes[1:]):
        if table[low] <= delay_ps <= table[high]:
            return low + (delay_ps - table[low]) / (table[high] - table[low]) * (high - low)
    return None


# LOCK AT ANOTHER PERIOD

def wrong_period_locks(locks, errors, periods, allowed):
    """Input periods at which lock claims a line more than half a period off.

    A lock that rises there counts at once. A lock already held when the input period
    jumps counts once it has stayed over allowed periods, the time the loss-of-lock
    rule needs to see the code walk away.
    """
    locks = _values(locks, "lock levels")
    errors = _values(errors, "master errors")
    periods = _values(periods, "periods")
    if not len(locks) == len(errors) == len(periods):
        raise JudgeError("lock levels, errors and periods differ in length")
    found = []
    run = 0
    previous = 0
    for position, (lock, error, period) in enumerate(zip(locks, errors, periods)):
        if lock not in (0, 1):
            raise JudgeError(f"lock level {lock!r} is not 0 or 1")
        off = lock == 1 and abs(error) > period / 2
        if off and previous == 0:
            found.append(position)
        elif off:
            run += 1
            if run > allowed:
                found.append(position)
        if not off:
            run = 0
        previous = lock
    return found


# UPDATES

def updates_between(move_cycles, start_cycle, end_cycle, drop=3, votes=4):
    """Votes completed from a code change at start_cycle to end_cycle, in logic cycles.

    The first vote after a change ends drop + votes cycles later, and each vote without a
    move ends votes cycles after the one before, so a gap between changes holds
    1 + (gap - drop - votes) // votes updates.
    """
    if end_cycle < start_cycle:
        raise JudgeError("end before start")
    marks = [start_cycle] + [cycle for cycle in move_cycles if start_cycle < cycle <= end_cycle]
    count = 0
    for earlier, later in zip(marks, marks[1:]):
        gap = later - earlier
        if gap < drop + votes:
            raise JudgeError(f"changes {gap} cycles apart, shorter than one update")
        count += 1 + int((gap - drop - votes) // votes)
    rest = end_cycle - marks[-1]
    if rest >= drop + votes:
        count += 1 + int((rest - drop - votes) // votes)
    return count


# LISTED MISSES

def split_failures(checks, listed):
    """Failed checks of a case as (counted, listed): a failed check named in listed is a listed miss."""
    counted, missed = [], []
    for check in checks:
        if not isinstance(check, dict) or not isinstance(check.get("pass"), bool) or "check" not in check:
            raise JudgeError(f"garbled check {check!r}")
        if not check["pass"]:
            (missed if check["check"] in listed else counted).append(check)
    return counted, missed

import math


class ScreenError(Exception):
    pass


def check_sweep(temps, values, what):
    if len(temps) != len(values) or len(temps) < 3:
        raise ScreenError(f"{what}: {len(temps)} temperatures against {len(values)} values")
    for value in values:
        if not math.isfinite(value):
            raise ScreenError(f"{what}: value {value} is not a number")
    if list(temps) != sorted(temps) or len(set(temps)) != len(temps):
        raise ScreenError(f"{what}: temperatures do not rise")


def box_tc(temps, values, what="sweep"):
    """Box TC in ppm/C over the sweep."""
    check_sweep(temps, values, what)
    span = temps[-1] - temps[0]
    mean = sum(values) / len(values)
    if mean <= 0:
        raise ScreenError(f"{what}: mean VREF {mean} is not positive")
    return 1e6 * (max(values) - min(values)) / (mean * span)


def drops(temps, values, hot_from=40.0, what="sweep"):
    """Peak temperature, drop from the peak to the first point, and drop to the lowest point above hot_from."""
    check_sweep(temps, values, what)
    hot = [value for temp, value in zip(temps, values) if temp > hot_from]
    if not hot:
        raise ScreenError(f"{what}: no point above {hot_from} C")
    peak = max(values)
    peak_temp = temps[values.index(peak)]
    return peak_temp, peak - values[0], peak - min(hot)


def fsm_code(vref_by_code, target):
    """Highest code whose VREF is below the target, as the search leaves it; 0 if none is."""
    if len(vref_by_code) != 64:
        raise ScreenError(f"{len(vref_by_code)} codes instead of 64")
    below = [code for code, value in enumerate(vref_by_code) if value < target]
    return max(below) if below else 0


def steps(vref_by_code):
    """Smallest and largest step in % of the lower code's VREF, with the lower code of each."""
    if len(vref_by_code) != 64:
        raise ScreenError(f"{len(vref_by_code)} codes instead of 64")
    pct = [100 * (vref_by_code[code + 1] - vref_by_code[code]) / vref_by_code[code] for code in range(63)]
    smallest = min(range(63), key=lambda code: pct[code])
    largest = max(range(63), key=lambda code: pct[code])
    return pct[smallest], smallest, pct[largest], largest


def range_margin(vref_by_code, untrimmed):
    """Steps to spare at each end of codes 0 to 62 around an untrimmed VREF, at the steps of that end."""
    if len(vref_by_code) != 64:
        raise ScreenError(f"{len(vref_by_code)} codes instead of 64")
    low_step = vref_by_code[1] - vref_by_code[0]
    high_step = vref_by_code[62] - vref_by_code[61]
    if low_step <= 0 or high_step <= 0:
        raise ScreenError("the end steps are not positive")
    return (untrimmed - vref_by_code[0]) / low_step, (vref_by_code[62] - untrimmed) / high_step


def read_table(path, columns):
    """Reads a wrdata file: the scale, then each vector beside its own copy of the scale."""
    rows = []
    try:
        text = open(path).read()
    except OSError as error:
        raise ScreenError(f"{path}: {error}") from None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise ScreenError(f"{path}: {len(fields)} fields in a row, {2 * columns} expected")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ScreenError(f"{path}: row '{line.strip()}' is not numeric") from None
        rows.append([numbers[0]] + numbers[1::2])
    if not rows:
        raise ScreenError(f"{path}: no rows")
    return rows

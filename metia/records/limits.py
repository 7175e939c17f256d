import math

AT_TOLERANCE = 1e-9


def rows_on(config, figure):
    """Every [[spec]] row on figure (BENCH.NAME), in file order."""
    return [row for row in config.get("spec", []) if row.get("figure") == figure]


def holds_at(row, corner):
    """Whether a row's at = {vdd, temp} covers the corner's supply and temperature."""
    for key, wanted in row.get("at", {}).items():
        if key not in ("vdd", "temp"):
            return False
        values = wanted if isinstance(wanted, list) else [wanted]
        if not any(math.isclose(float(value), float(corner[key]), abs_tol=AT_TOLERANCE) for value in values):
            return False
    return True


def bounds(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "no bound"
    if "statistic" in row:
        text = f"{row['statistic']} {text}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def describe(rows):
    """The rows' limits in a few words, each bound once."""
    plain = []
    kept = []
    for row in rows:
        text = bounds(row)
        if row.get("corners"):
            kept.append(f"{text} at {', '.join(row['corners'])}")
        elif text not in plain:
            plain.append(text)
    kept = [text for text in kept if text.rsplit(" at ", 1)[0] not in plain]
    return "; ".join(plain + [text for index, text in enumerate(kept) if text not in kept[:index]])


def within(row, low, high):
    """Both ends of a printed range inside the row's bounds."""
    if "min" in row and low < row["min"]:
        return False
    if "max" in row and high > row["max"]:
        return False
    return True


def judge(rows, corner, value):
    """Verdict of the rows on a (low, high) value at a corner.

    Returns "met" or "MISSED" from the binding rows that hold at the
    corner, with a note where a stretch row is missed. Where only rows
    kept to other corners exist, their verdict is returned in parentheses,
    for reference. A row on a statistic over samples gives no verdict, and
    neither does a row whose at = {...} misses the corner.
    """
    if value is None:
        return ""
    holding, elsewhere, stretch = [], [], []
    for row in rows:
        if "statistic" in row or not holds_at(row, corner):
            continue
        if row.get("stretch"):
            stretch.append(within(row, *value))
        elif row.get("corners") and corner["name"] not in row["corners"]:
            elsewhere.append(within(row, *value))
        else:
            holding.append(within(row, *value))
    if holding:
        verdict = "met" if all(holding) else "MISSED"
    elif elsewhere:
        verdict = "(met)" if all(elsewhere) else "(MISSED)"
    elif stretch:
        return "stretch met" if all(stretch) else "stretch missed"
    else:
        return ""
    return verdict if all(stretch) else verdict + ", stretch missed"

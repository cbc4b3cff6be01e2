# ----------------------------------------------------------------------------
# stimulus_times.py  time points of a generated stimulus file
# ----------------------------------------------------------------------------
import re


def times(text, counts=()):
    """Every PWL time point, .csparam time and stop time, by name.

    counts names the .csparam entries that hold no time (counts, weights),
    as name prefixes."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".csparam" and not words[1].startswith(tuple(counts)):
            found[words[1]] = [float(words[3])]
        if words[0] == ".param" and words[1].endswith("_stop"):
            found["stop"] = [float(words[3])]
        match = re.search(r"pwl\((.*)\)", line)
        if match:
            found[words[0]] = [float(value) for value in match.group(1).split()[2::2]]
    return found

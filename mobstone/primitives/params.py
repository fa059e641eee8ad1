# ----------------------------------------------------------------------------
# params.py   parameter checks shared by every primitive
# ----------------------------------------------------------------------------

import numbers

from mobstone import tech


def device(value, name="device", well="any"):
    """Table entry of a device; `well` narrows the choice to the nfets (None) or pfets ("nwell")."""
    known = sorted(key for key, info in tech.DEVICES.items() if well == "any" or info["well"] == well)
    if not isinstance(value, str) or value not in known:
        raise ValueError(f"{name}: {value!r} is not one of {', '.join(known)}")
    return tech.DEVICES[value]


def flavour_tag(device_name):
    """Flavour part of a cell name: empty for the standard devices, _lvt for the lvt ones."""
    flavour = tech.DEVICES.get(device_name, {}).get("flavour")
    return f"_{flavour}" if flavour else ""


def length(name, value, minimum, maximum=None):
    """A dimension in um: a real number on the grid, within its limits."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: {value!r} is not a number of um")
    value = float(value)
    if value < minimum - 1e-9:
        raise ValueError(f"{name}: {value} um is below the minimum of {minimum} um")
    if maximum is not None and value > maximum + 1e-9:
        raise ValueError(f"{name}: {value} um is above the maximum of {maximum} um")
    if not tech.on_grid(value):
        raise ValueError(f"{name}: {value} um is off the {tech.GRID} um grid")
    return round(value, 4)


def count(name, value, minimum, maximum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name}: {value!r} is not a whole number")
    if value < minimum:
        raise ValueError(f"{name}: {value} is below the minimum of {minimum}")
    if value > maximum:
        raise ValueError(f"{name}: {value} is above the maximum of {maximum}")
    return int(value)


def choice(name, value, options):
    if value not in options:
        raise ValueError(f"{name}: {value!r} is not one of {', '.join(map(str, options))}")
    return value


def mos(device_name, w, l, fingers, names=("device", "w", "l"), well="any"):
    """Shared check of a finger device: returns the device's table entry, w, l and fingers.

    `names` are the parameter names that errors give for the device, the
    width and the length, and `well` narrows the device as `device` does.
    """
    info = device(device_name, names[0], well)
    w = length(names[1], w, tech.rule(info["w_min"]), info["w_max"])
    l = length(names[2], l, tech.rule(info["l_min"]), info["l_max"])
    fingers = count("fingers", fingers, 1, tech.FINGERS_MAX)
    return info, w, l, fingers

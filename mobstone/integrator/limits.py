# ----------------------------------------------------------------------------
# limits.py   specification rows of the integrator's sign-off configuration
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "integrator.toml"


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    sense: str      # min for a floor, max for a ceiling
    limit: float
    unit: str


def rows(config=CONFIG):
    """{name: Row} of the configuration and of the files that it includes."""
    config = pathlib.Path(config)
    if not config.is_file():
        raise FileNotFoundError(f"{config}: no such file")
    with config.open("rb") as handle:
        data = tomllib.load(handle)

    found = {}
    include = data.get("include")
    if include:
        found.update(rows(ROOT / include))
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        bounds = [sense for sense in ("min", "max") if sense in spec]
        if len(bounds) != 1:
            raise ValueError(f"{config}: row {spec['name']} has {len(bounds)} bounds, one expected")
        found[spec["name"]] = Row(spec["name"], bench, figure, bounds[0], float(spec[bounds[0]]),
                                  spec.get("unit", ""))
    return found

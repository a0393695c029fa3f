# ============================================================================
# rules.py    rule table loader
# ============================================================================

import hashlib
import math
import os
import pathlib
import re
import tomllib


class RuleError(Exception):
    pass


class KitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kits and required content
# ----------------------------------------------------------------------------

KITS = {
    "ihp-sg13g2": {
        "drc_values":  "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "tech_lef":    "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        "cell_lef":    "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "layer_props": "libs.tech/klayout/tech/sg13g2.lyp",
        "site":        "CoreSite",
        "table":       "sg13g2_rules.toml",
        "models":      "libs.tech/ngspice/models/cornerMOSlv.lib",
        # the OSDI models that the kit's own ngspice init loads
        "osdi":        tuple(f"libs.tech/ngspice/osdi/{name}.osdi"
                             for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
    },
}

DEFAULT_KIT = "ihp-sg13g2"
DEFAULT_TABLE = pathlib.Path(__file__).parent / "data" / KITS[DEFAULT_KIT]["table"]

# The kit's DRC values have no Mn.c1 (only M1.c1 and Vn.c1), so it is not
# listed here.
REQUIRED = (
    "Act.a", "Act.b",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "pSD.c", "pSD.c1", "pSD.d", "pSD.i", "pSD.j",
    "NW.c", "NW.d", "NW.e",
    "M1.a", "M1.b", "M1.c1", "M1.d",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Mn.a", "Mn.b", "Mn.c", "Mn.d",
    "LU.a", "LU.b",
)

LAYERS = (
    "Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell",
    "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
    "Via1", "Via2", "Via3", "Via4",
    "TopMetal1", "TopMetal2", "prBoundary",
)

# layer purpose -> key in the [layer.NAME] table
PURPOSES = {
    "drawing":  "gds",
    "pin":      "pin",
    "text":     "text",
    "boundary": "boundary",
}

# purposes the drawing code places besides the drawing layers
REQUIRED_PURPOSES = (
    ("Metal1",     "pin"),
    ("Metal1",     "text"),
    ("Metal2",     "pin"),
    ("Metal2",     "text"),
    ("prBoundary", "boundary"),
)

ROUTING_LAYERS = (
    "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
)

CUT_LAYERS = ("Cont", "Via1", "Via2", "Via3", "Via4")

ENCLOSURE_KEYS = ("enclosure", "enclosure_below", "enclosure_above")

DIRECTIONS = ("HORIZONTAL", "VERTICAL")

# kit files the table is made from, each recorded by its SHA-256
SOURCES = ("drc_values", "tech_lef", "cell_lef", "layer_props")
DIGEST = re.compile(r"sha256:[0-9a-f]{64}\Z")

# The ngspice model and OSDI files are recorded by their path under the kit.
MODEL_PATH = re.compile(r"[A-Za-z0-9_.+-]+(/[A-Za-z0-9_.+-]+)+\Z")


# ----------------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------------

def kit_root(kit=DEFAULT_KIT, pdk_root=None):
    if kit not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{kit}' (known kits: {known})")

    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set and no PDK root was given")

    pdk_root = pathlib.Path(pdk_root)
    if not pdk_root.is_dir():
        raise KitError(f"PDK root {pdk_root} does not exist")

    root = pdk_root / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


def file_digest(path):
    return "sha256:" + hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def text_digest(text):
    return "sha256:" + hashlib.sha256(text.encode()).hexdigest()


def _check_file(table, path, digest):
    try:
        found = file_digest(path)
    except OSError as error:
        raise KitError(f"cannot read kit file {path} ({error.strerror}); the rule table "
                       f"{table.path} was made from it") from None
    if found != digest:
        raise KitError(f"kit file {path} differs from the one recorded in the rule table "
                       f"{table.path}, so this kit is not the one the table was made from; "
                       f"make rules would record the changed file as good")


def check_sources(table, root):
    """Stop unless the kit files under root are the ones the table was made from."""
    kit = KITS[table.kit]
    for key in SOURCES:
        _check_file(table, pathlib.Path(root) / kit[key], table.sources[key])


def check_models(table, root):
    """Stop unless the ngspice model and OSDI files under root are the recorded ones."""
    for name, digest in table.models.items():
        _check_file(table, pathlib.Path(root) / name, digest)


# ----------------------------------------------------------------------------
# Value checks
# ----------------------------------------------------------------------------

def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _number(path, key, value, positive=False):
    if not _is_number(value):
        raise RuleError(f"{path}: {key} must be a number, found {value!r}")
    if positive and value <= 0:
        raise RuleError(f"{path}: {key} must be positive, found {value!r}")
    return float(value)


def _pair(path, key, value, integer=False):
    if not isinstance(value, list) or len(value) != 2:
        raise RuleError(f"{path}: {key} must be a pair of numbers, found {value!r}")
    if integer:
        if not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0
                   for v in value):
            raise RuleError(
                f"{path}: {key} must be two non-negative integers, found {value!r}")
        return (value[0], value[1])
    if not all(_is_number(v) and v >= 0 for v in value):
        raise RuleError(
            f"{path}: {key} must be two non-negative numbers, found {value!r}")
    return (float(value[0]), float(value[1]))


def _table(path, data, key):
    value = data.get(key)
    if not isinstance(value, dict):
        raise RuleError(f"{path}: rule table lacks section [{key}]")
    return value


def _text(path, key, value):
    if not isinstance(value, str) or not value:
        raise RuleError(f"{path}: {key} must be a non-empty string, found {value!r}")
    return value


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------

class Rules:

    def __init__(self, path, data):
        self.path = pathlib.Path(path)

        # kit and site
        kit = _table(path, data, "kit")
        self.kit = _text(path, "kit.name", kit.get("name"))
        self.grid = _number(path, "kit.grid", kit.get("grid"), positive=True)
        self._grid_nm = round(self.grid * 1000)
        if self._grid_nm < 1 or abs(self._grid_nm - self.grid * 1000) > 1e-6:
            raise RuleError(
                f"{path}: kit.grid must be a whole number of nanometres, "
                f"found {self.grid!r}")

        if self.kit not in KITS:
            raise RuleError(f"{path}: kit.name {self.kit!r} is not a known kit")
        sources = _table(path, data, "source")
        self.sources = {}
        for key in SOURCES:
            value = sources.get(key)
            if not isinstance(value, str) or not DIGEST.match(value):
                raise RuleError(f"{path}: source.{key} must be a sha256 digest of the kit "
                                f"file, found {value!r}")
            self.sources[key] = value

        # ngspice model and OSDI files
        self.models = {}
        for key, value in sources.items():
            if key in SOURCES:
                continue
            if not MODEL_PATH.match(key) or {".", ".."} & set(key.split("/")):
                raise RuleError(f"{path}: source key {key!r} is neither a kit file of the "
                                f"table nor a path under the kit")
            if not isinstance(value, str) or not DIGEST.match(value):
                raise RuleError(f"{path}: source \"{key}\" must be a sha256 digest of the "
                                f"kit file, found {value!r}")
            self.models[key] = value
        entry = KITS[self.kit]
        for key in (entry["models"], *entry["osdi"]):
            if key not in self.models:
                raise RuleError(f"{path}: rule table lacks the digest of {key} in [source]")
        self.models = dict(sorted(self.models.items()))

        site = _table(path, data, "site")
        self.site_name = _text(path, "site.name", site.get("name"))
        self.site_width = _number(path, "site.width", site.get("width"), positive=True)
        self.site_height = _number(path, "site.height", site.get("height"), positive=True)

        # DRC values
        self._rules = {}
        for name, value in _table(path, data, "rule").items():
            self._rules[name] = _number(path, f"rule {name}", value)
        for name in REQUIRED:
            if name not in self._rules:
                raise RuleError(f"{path}: rule table lacks {name}")
            _number(path, f"rule {name}", self._rules[name], positive=True)

        # GDS layers
        self._layers = {}
        layers = _table(path, data, "layer")
        for name, entry in layers.items():
            if not isinstance(entry, dict):
                raise RuleError(f"{path}: layer.{name} must be a table")
            self._layers[name] = {
                key: _pair(path, f"layer.{name}.{key}", entry[key], integer=True)
                for key in PURPOSES.values() if key in entry
            }
        for name in LAYERS:
            if "gds" not in self._layers.get(name, {}):
                raise RuleError(f"{path}: rule table lacks layer.{name}.gds")
        for name, purpose in REQUIRED_PURPOSES:
            if PURPOSES[purpose] not in self._layers[name]:
                raise RuleError(
                    f"{path}: rule table lacks layer.{name}.{PURPOSES[purpose]}")

        # routing layers
        self._routing = {}
        routing = _table(path, data, "routing")
        for name in ROUTING_LAYERS:
            entry = routing.get(name)
            if not isinstance(entry, dict):
                raise RuleError(f"{path}: rule table lacks routing.{name}")
            key = f"routing.{name}"
            direction = entry.get("direction")
            if direction not in DIRECTIONS:
                raise RuleError(
                    f"{path}: {key}.direction must be HORIZONTAL or VERTICAL, "
                    f"found {direction!r}")
            checked = {"direction": direction}
            for field in ("pitch", "width", "spacing"):
                checked[field] = _number(path, f"{key}.{field}", entry.get(field),
                                         positive=True)
            checked["offset"] = _number(path, f"{key}.offset", entry.get("offset"))
            if "area" in entry:
                checked["area"] = _number(path, f"{key}.area", entry["area"],
                                          positive=True)
            self._routing[name] = checked

        # cut layers
        self._cuts = {}
        cuts = _table(path, data, "cut")
        for name in CUT_LAYERS:
            entry = cuts.get(name)
            if not isinstance(entry, dict):
                raise RuleError(f"{path}: rule table lacks cut.{name}")
            key = f"cut.{name}"
            checked = {
                field: _number(path, f"{key}.{field}", entry.get(field), positive=True)
                for field in ("width", "spacing")
            }
            for field in ENCLOSURE_KEYS:
                if field in entry:
                    checked[field] = _pair(path, f"{key}.{field}", entry[field])
            if not any(field in checked for field in ENCLOSURE_KEYS):
                raise RuleError(f"{path}: rule table lacks an enclosure for {key}")
            self._cuts[name] = checked

    def rule(self, name):
        try:
            return self._rules[name]
        except KeyError:
            raise RuleError(f"rule table lacks {name} ({self.path})") from None

    def layer(self, name, purpose="drawing"):
        key = PURPOSES.get(purpose, purpose)
        try:
            return self._layers[name][key]
        except KeyError:
            raise RuleError(
                f"rule table lacks layer {name} purpose {purpose} ({self.path})"
            ) from None

    def routing(self, name):
        try:
            return dict(self._routing[name])
        except KeyError:
            raise RuleError(f"rule table lacks routing layer {name} ({self.path})") from None

    def cut(self, name):
        try:
            return dict(self._cuts[name])
        except KeyError:
            raise RuleError(f"rule table lacks cut layer {name} ({self.path})") from None

    def snap(self, value):
        # Halves round away from zero, so mirrored shapes snap symmetrically.
        nm = round(value * 1000)
        steps, rest = divmod(abs(nm), self._grid_nm)
        if 2 * rest >= self._grid_nm:
            steps += 1
        sign = -1 if nm < 0 else 1
        return sign * steps * self._grid_nm / 1000


def load(path=None):
    path = pathlib.Path(DEFAULT_TABLE if path is None else path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"cannot read rule table {path}: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not a valid TOML file ({error})") from None
    return Rules(path, data)

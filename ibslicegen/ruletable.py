# ============================================================================
# ruletable.py    rule table generator from kit files
# ============================================================================

import argparse
import itertools
import json
import math
import os
import pathlib
import re
import sys
import tempfile
import tomllib
import xml.etree.ElementTree as ElementTree

from ibslicegen.rules import (
    CUT_LAYERS, DEFAULT_KIT, KITS, LAYERS, PURPOSES, REQUIRED, REQUIRED_PURPOSES,
    ROUTING_LAYERS, SOURCES, KitError, RuleError, Rules, file_digest, kit_root,
)

NUMBER     = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?\Z")
RULE_NAME  = re.compile(r"[A-Za-z0-9]+(_[A-Za-z0-9]+)*\Z")
GDS_SOURCE = re.compile(r"(\d+)/(\d+)(@\d+)?\Z")
BARE_KEY   = re.compile(r"[A-Za-z0-9_-]+\Z")
LEF_TOKEN  = re.compile(r'"[^"]*"|;|[^\s;]+')

SPICE_INCLUDE = re.compile(r"\.inc(lude)?\s+(?P<file>\S+)", re.IGNORECASE)
SPICE_LIB     = re.compile(r"\.lib\s+(?P<first>\S+)(\s+(?P<section>\S+))?", re.IGNORECASE)

LEF_BLOCKS   = ("LAYER", "VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE", "ARRAY")
LEF_SECTIONS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING")
LEF_HEADER   = ("DEFAULT", "GENERATE", "GENERATED")

RULED = "# " + "-" * 76


# ----------------------------------------------------------------------------
# File access
# ----------------------------------------------------------------------------

def _read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read kit file {path}: {error}") from None


def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


# ----------------------------------------------------------------------------
# DRC values
# ----------------------------------------------------------------------------

def read_drc_values(path):
    try:
        data = json.loads(_read_text(path))
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: not a valid JSON file ({error})") from None

    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise KitError(f"{path}: no drc_rules table")

    grid = None
    rules = {}
    origin = {}
    skipped = []
    for name, value in values.items():
        # Rules the kit leaves open carry text such as 'No value'. Skip them.
        if isinstance(value, str):
            skipped.append(name)
            continue
        if not _is_number(value):
            raise KitError(f"{path}: rule {name} has value {value!r}, not a number")
        if name == "grid":
            grid = value
            continue
        if not RULE_NAME.match(name):
            raise KitError(f"{path}: rule name {name!r} cannot be turned into a dotted name")
        dotted = name.replace("_", ".")
        if dotted in rules:
            raise KitError(f"{path}: rules {origin[dotted]} and {name} both become {dotted}")
        rules[dotted] = value
        origin[dotted] = name

    if grid is None or grid <= 0:
        raise KitError(f"{path}: no positive numeric grid value")
    for dotted in REQUIRED:
        if dotted not in rules:
            raise KitError(f"{path}: required rule {dotted.replace('.', '_')} is missing")
    return grid, rules, skipped


# ----------------------------------------------------------------------------
# LEF reading
# ----------------------------------------------------------------------------

def _strip_comment(line):
    quoted = False
    for index, char in enumerate(line):
        if char == '"':
            quoted = not quoted
        elif char == "#" and not quoted:
            return line[:index]
    return line


def _lef_tokens(path):
    tokens = []
    for line in _read_text(path).splitlines():
        tokens.extend(LEF_TOKEN.findall(_strip_comment(line)))
    return tokens


def _lef_body(path, tokens, index, keyword, name, match_upper=False):
    statements = []
    current = []
    while index < len(tokens):
        token = tokens[index]
        if token.upper() == "END" and index + 1 < len(tokens):
            closing = tokens[index + 1]
            if (closing.upper() == name.upper()) if match_upper else (closing == name):
                return statements, index + 2
        if token == ";":
            if current:
                statements.append(current)
            current = []
        else:
            current.append(token)
        index += 1
    raise KitError(f"{path}: {keyword} {name} has no closing END {name}")


def _lef_walk(path):
    # Yields (keyword, name, statements) for named blocks and
    # (keyword, None, [tokens]) for top-level statements.
    tokens = _lef_tokens(path)
    index = 0
    while index < len(tokens):
        keyword = tokens[index].upper()
        following = tokens[index + 1] if index + 1 < len(tokens) else ";"

        if keyword == "END" and following.upper() == "LIBRARY":
            return

        if keyword in LEF_BLOCKS and following != ";":
            index += 2
            while index < len(tokens) and tokens[index].upper() in LEF_HEADER:
                index += 1
            statements, index = _lef_body(path, tokens, index, keyword, following)
            yield keyword, following, statements
            continue

        if keyword in LEF_SECTIONS:
            _, index = _lef_body(path, tokens, index + 1, keyword, keyword,
                                 match_upper=True)
            continue

        statement = []
        while index < len(tokens) and tokens[index] != ";":
            statement.append(tokens[index])
            index += 1
        index += 1
        if statement:
            yield keyword, None, [statement]


def _lef_number(path, where, token):
    if not NUMBER.match(token):
        raise KitError(f"{path}: {where} value {token!r} is not a number")
    return float(token)


def _single(path, where, tokens):
    if len(tokens) != 2:
        raise KitError(f"{path}: {where} has unsupported form '{' '.join(tokens)}'")
    return _lef_number(path, where, tokens[1])


def _layer_type(path, name, statements, expected):
    for tokens in statements:
        if tokens[0].upper() == "TYPE":
            if len(tokens) != 2 or tokens[1].upper() != expected:
                raise KitError(f"{path}: LAYER {name} is not of TYPE {expected}")
            return
    raise KitError(f"{path}: LAYER {name} has no TYPE")


def _table_spacing(path, name, tokens):
    where = f"LAYER {name} SPACINGTABLE"
    words = [token.upper() for token in tokens]
    if len(words) < 2 or words[1] != "PARALLELRUNLENGTH" or "WIDTH" not in words:
        raise KitError(f"{path}: {where} has an unsupported form")
    first = words.index("WIDTH")
    if first + 2 >= len(tokens):
        raise KitError(f"{path}: {where} has no spacing values")
    return _lef_number(path, where, tokens[first + 2])


def _routing_layer(path, name, statements):
    _layer_type(path, name, statements, "ROUTING")
    entry = {}
    spacings = []
    for tokens in statements:
        head = tokens[0].upper()
        where = f"LAYER {name} {head}"
        if head == "DIRECTION":
            if len(tokens) != 2 or tokens[1].upper() not in ("HORIZONTAL", "VERTICAL"):
                raise KitError(f"{path}: {where} value '{' '.join(tokens[1:])}' is not understood")
            entry["direction"] = tokens[1].upper()
        elif head in ("PITCH", "OFFSET", "WIDTH", "AREA"):
            entry[head.lower()] = _single(path, where, tokens)
        elif head == "SPACING" and len(tokens) == 2:
            spacings.append(_lef_number(path, where, tokens[1]))
        elif head == "SPACINGTABLE":
            spacings.append(_table_spacing(path, name, tokens))

    if spacings:
        entry["spacing"] = min(spacings)
    for field in ("direction", "pitch", "offset", "width", "spacing"):
        if field not in entry:
            raise KitError(f"{path}: LAYER {name} has no {field.upper()}")
    return entry


def _cut_layer(path, name, statements, via_sizes):
    _layer_type(path, name, statements, "CUT")
    entry = {}
    spacings = []
    for tokens in statements:
        head = tokens[0].upper()
        where = f"LAYER {name} {head}"
        if head == "WIDTH":
            entry["width"] = _single(path, where, tokens)
        elif head == "SPACING" and len(tokens) == 2:
            spacings.append(_lef_number(path, where, tokens[1]))
        elif head == "ENCLOSURE":
            side = tokens[1].upper() if len(tokens) > 1 else ""
            if len(tokens) == 3:
                key, values = "enclosure", tokens[1:]
            elif len(tokens) == 4 and side in ("BELOW", "ABOVE"):
                key, values = f"enclosure_{side.lower()}", tokens[2:]
            else:
                continue
            if key not in entry:
                entry[key] = [_lef_number(path, where, value) for value in values]

    # Some cut layers (Via1 in this kit) carry no WIDTH. Take the cut size
    # from the kit's fixed via definitions, which must all agree and be square.
    if "width" not in entry:
        sizes = via_sizes.get(name, set())
        if len(sizes) != 1:
            raise KitError(f"{path}: LAYER {name} has no WIDTH and no single cut size "
                           f"in the VIA definitions")
        width_nm, height_nm = next(iter(sizes))
        if width_nm != height_nm:
            raise KitError(f"{path}: LAYER {name} has no WIDTH and its VIA cuts are not square")
        entry["width"] = width_nm / 1000

    if not spacings:
        raise KitError(f"{path}: LAYER {name} has no SPACING")
    entry["spacing"] = min(spacings)
    if not any(key.startswith("enclosure") for key in entry):
        raise KitError(f"{path}: LAYER {name} has no ENCLOSURE")
    return entry


def _via_cut_sizes(path, name, statements, sizes):
    layer = None
    for tokens in statements:
        head = tokens[0].upper()
        if head == "LAYER" and len(tokens) == 2:
            layer = tokens[1]
        elif head == "RECT" and layer in CUT_LAYERS:
            if len(tokens) != 5:
                raise KitError(f"{path}: VIA {name} has RECT '{' '.join(tokens)}'")
            x1, y1, x2, y2 = (_lef_number(path, f"VIA {name} RECT", token)
                              for token in tokens[1:])
            size = (round(abs(x2 - x1) * 1000), round(abs(y2 - y1) * 1000))
            sizes.setdefault(layer, set()).add(size)


def read_tech_lef(path):
    grid = None
    layers = {}
    via_sizes = {}
    for keyword, name, statements in _lef_walk(path):
        if keyword == "MANUFACTURINGGRID":
            grid = _single(path, keyword, statements[0])
        elif keyword == "LAYER":
            layers[name] = statements
        elif keyword == "VIA":
            _via_cut_sizes(path, name, statements, via_sizes)

    routing = {}
    for name in ROUTING_LAYERS:
        if name not in layers:
            raise KitError(f"{path}: no LAYER {name}")
        routing[name] = _routing_layer(path, name, layers[name])

    cuts = {}
    for name in CUT_LAYERS:
        if name not in layers:
            raise KitError(f"{path}: no LAYER {name}")
        cuts[name] = _cut_layer(path, name, layers[name], via_sizes)
    return grid, routing, cuts


def read_site(path, site_name):
    for keyword, name, statements in _lef_walk(path):
        if keyword != "SITE" or name != site_name:
            continue
        for tokens in statements:
            if tokens[0].upper() != "SIZE":
                continue
            if len(tokens) != 4 or tokens[2].upper() != "BY":
                raise KitError(f"{path}: SITE {name} SIZE '{' '.join(tokens)}' is not understood")
            width = _lef_number(path, f"SITE {name} SIZE", tokens[1])
            height = _lef_number(path, f"SITE {name} SIZE", tokens[3])
            if width <= 0 or height <= 0:
                raise KitError(f"{path}: SITE {name} SIZE must be positive")
            return width, height
        raise KitError(f"{path}: SITE {name} has no SIZE")
    raise KitError(f"{path}: no SITE {site_name}")


# ----------------------------------------------------------------------------
# GDS layer numbers
# ----------------------------------------------------------------------------

def read_layer_numbers(path):
    try:
        root = ElementTree.fromstring(_read_text(path))
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: not a valid layer properties file ({error})") from None

    found = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        layer, _, purpose = name.partition(".")
        if layer not in LAYERS or purpose not in PURPOSES:
            continue
        source = (entry.findtext("source") or "").strip()
        match = GDS_SOURCE.match(source)
        if not match:
            raise KitError(f"{path}: layer {name} has source {source!r}, "
                           f"expected LAYER/DATATYPE")
        pair = [int(match[1]), int(match[2])]
        previous = found.setdefault(layer, {}).setdefault(PURPOSES[purpose], pair)
        if previous != pair:
            raise KitError(f"{path}: layer {name} is given as both {previous} and {pair}")

    for layer in LAYERS:
        if "gds" not in found.get(layer, {}):
            raise KitError(f"{path}: no entry for {layer}.drawing")
    for layer, purpose in REQUIRED_PURPOSES:
        if PURPOSES[purpose] not in found[layer]:
            raise KitError(f"{path}: no entry for {layer}.{purpose}")
    return found


# ----------------------------------------------------------------------------
# ngspice model files
# ----------------------------------------------------------------------------

def _spice_references(path):
    # ngspice opens every file that a library names, in any of its sections,
    # and then keeps the section asked for. So every .include and every call
    # of another library is followed, and section bounds are passed over.
    references = []
    for line in _read_text(path).splitlines():
        line = line.strip()
        include = SPICE_INCLUDE.match(line)
        library = SPICE_LIB.match(line)
        if include:
            references.append(include["file"])
        elif library and library["section"] is not None:
            references.append(library["first"])
    return references


def _kit_file(root, including, name):
    name = name.strip("\"'")
    if "$" in name or name.startswith("~"):
        raise KitError(f"{including}: cannot follow {name}, which names a variable")

    # Relative names are taken from the including file's folder, as ngspice
    # does. Symbolic links are kept, so that a kit copy stays the kit read.
    target = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(including)), name))
    relative = pathlib.PurePath(os.path.relpath(target, os.path.abspath(root)))
    if relative.parts[0] == "..":
        raise KitError(f"{including}: {name} lies outside the kit {root}")
    return pathlib.Path(target), relative.as_posix()


def model_files(root, kit=DEFAULT_KIT):
    """Kit files that ngspice reads with the model library, by their path under the kit."""
    root = pathlib.Path(root)
    entry = KITS[kit]
    files = {entry["models"]: root / entry["models"]}
    pending = list(files.values())
    while pending:
        path = pending.pop()
        for name in _spice_references(path):
            target, relative = _kit_file(root, path, name)
            if relative not in files:
                files[relative] = target
                pending.append(target)

    for name in entry["osdi"]:
        path = root / name
        if not path.is_file():
            raise KitError(f"kit file {path} does not exist")
        files[name] = path
    return files


# ----------------------------------------------------------------------------
# TOML output
# ----------------------------------------------------------------------------

def _toml_string(text):
    escaped = []
    for char in text:
        if char in '"\\':
            escaped.append("\\" + char)
        elif ord(char) < 0x20 or ord(char) == 0x7F:
            escaped.append(f"\\u{ord(char):04X}")
        else:
            escaped.append(char)
    return '"' + "".join(escaped) + '"'


def _toml_key(key):
    return key if BARE_KEY.match(key) else _toml_string(key)


def _toml_value(value):
    if isinstance(value, bool):
        raise TypeError("booleans are not used in the rule table")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"value {value!r} cannot be written")
        return repr(value)
    if isinstance(value, str):
        return _toml_string(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise TypeError(f"value {value!r} cannot be written")


def _sort_key(text):
    return (text.casefold(), text)


def _aligned(entries):
    keys = {key: _toml_key(key) for key in entries}
    width = max(len(text) for text in keys.values())
    return [f"{keys[key]:<{width}} = {_toml_value(entries[key])}"
            for key in sorted(entries, key=_sort_key)]


def _section(title):
    return [RULED, f"# {title}", RULED]


def _table(header, entries):
    return [f"[{header}]", *_aligned(entries), ""]


def _prefix(name):
    return name.split(".")[0]


def _source_table(sources):
    layout = {key: value for key, value in sources.items() if key in SOURCES}
    models = {key: value for key, value in sources.items() if key not in SOURCES}
    return ["[source]", "# layout files, checked before every build", *_aligned(layout), "",
            "# ngspice models and OSDI files, checked before every characterisation",
            *_aligned(models), ""]


def _rule_table(rules):
    # Group rules by their prefix (Act, Cnt, M1 ...) with a blank line
    # between groups, each group aligned on its own.
    lines = ["[rule]"]
    ordered = sorted(rules, key=lambda name: (_sort_key(_prefix(name)), _sort_key(name)))
    for _, names in itertools.groupby(ordered, key=_prefix):
        lines.extend(_aligned({name: rules[name] for name in names}))
        lines.append("")
    return lines


def format_table(kit, grid, site, rules, layers, routing, cuts, sources):
    site_name, site_width, site_height = site
    lines = [
        "# " + "=" * 76,
        f"# {KITS[kit]['table']}    layout rules for the {kit} kit",
        "# " + "=" * 76,
        '# Generated by "python3 -m ibslicegen.ruletable" from the kit\'s DRC values,',
        "# technology LEF, standard-cell LEF and KLayout layer properties. Do not",
        "# edit by hand. Rerun the generator after a kit update instead.",
        "# Site, routing and cut values are in micrometres (area in square",
        "# micrometres). Rule values keep the units of the kit's rule deck.",
        "",
    ]

    lines += _section("Kit and placement site")
    lines += _table("kit", {"name": kit, "grid": grid})
    lines += _table("site", {"name": site_name, "width": site_width, "height": site_height})

    lines += _section("SHA-256 of the kit files read, checked before they are used")
    lines += _source_table(sources)

    lines += _section("DRC values under the rule deck names, with '.' in place of '_'")
    lines += _rule_table(rules)

    lines += _section("GDS layer and datatype per purpose (gds is drawing)")
    for name in sorted(layers, key=_sort_key):
        lines += _table(f"layer.{_toml_key(name)}", layers[name])

    lines += _section("Routing layers from the technology LEF")
    for name in ROUTING_LAYERS:
        lines += _table(f"routing.{_toml_key(name)}", routing[name])

    lines += _section("Cut layers from the technology LEF")
    for name in CUT_LAYERS:
        lines += _table(f"cut.{_toml_key(name)}", cuts[name])

    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Table build and write
# ----------------------------------------------------------------------------

def build_table(kit=DEFAULT_KIT, pdk_root=None):
    root = kit_root(kit, pdk_root)
    files = {key: root / KITS[kit][key] for key in SOURCES}
    for path in files.values():
        if not path.is_file():
            raise KitError(f"kit file {path} does not exist")

    grid, rules, skipped = read_drc_values(files["drc_values"])
    lef_grid, routing, cuts = read_tech_lef(files["tech_lef"])
    if lef_grid is not None and lef_grid != grid:
        raise KitError(f"{files['tech_lef']}: MANUFACTURINGGRID {lef_grid} differs from "
                       f"grid {grid} in {files['drc_values']}")
    site_name = KITS[kit]["site"]
    site_width, site_height = read_site(files["cell_lef"], site_name)
    layers = read_layer_numbers(files["layer_props"])

    sources = {key: file_digest(path) for key, path in files.items()}
    sources.update({name: file_digest(path) for name, path in model_files(root, kit).items()})
    text = format_table(kit, grid, (site_name, site_width, site_height),
                        rules, layers, routing, cuts, sources)

    # Read the result back through the loader before anything is written.
    Rules(KITS[kit]["table"], tomllib.loads(text))
    return text, skipped


def write_table(out, text):
    out = pathlib.Path(out)
    if not out.parent.is_dir():
        raise OSError(f"folder {out.parent} does not exist")

    handle = tempfile.NamedTemporaryFile("wb", dir=out.parent, prefix=f".{out.name}.",
                                         suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write(text.encode("utf-8"))
            handle.flush()
            os.fsync(handle.fileno())
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, out)
    except BaseException:
        try:
            os.unlink(handle.name)
        except FileNotFoundError:
            pass
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ibslicegen.ruletable",
        description="Write the layout rule table from the kit files.")
    parser.add_argument("--out", required=True, help="rule table to write (TOML)")
    parser.add_argument("--pdk-root", default=None, help="PDK root (default: $PDK_ROOT)")
    parser.add_argument("--kit", default=DEFAULT_KIT, help=f"kit name (default: {DEFAULT_KIT})")
    args = parser.parse_args(argv)

    try:
        text, skipped = build_table(args.kit, args.pdk_root)
        write_table(args.out, text)
    except (KitError, RuleError) as error:
        print(f"ruletable: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"ruletable: error: cannot write {args.out}: {error}", file=sys.stderr)
        return 1

    if skipped:
        print(f"ruletable: skipped rules without a numeric value: {', '.join(skipped)}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# stage.py    run one CI stage and log its wall and core time
# ============================================================================

import os
import subprocess
import sys
import time

USAGE = "usage: stage.py LOG NAME [--probes FILE] -- COMMAND ..."


def probe_count(path):
    """ngspice probes that the stage wrote to path, or an error text."""
    try:
        text = open(path).read().strip()
    except OSError:
        return None, f"{path} is missing"
    if not text.isdigit():
        return None, f"{path} holds {text!r}, not a probe count"
    return int(text), None


def main(argv):
    if len(argv) < 5:
        print(USAGE, file=sys.stderr)
        return 2
    log, name, options = argv[1], argv[2], argv[3:]
    probes_file = None
    if options[:1] == ["--probes"] and len(options) >= 2:
        probes_file, options = options[1], options[2:]
    if options[:1] != ["--"] or len(options) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    command = options[1:]

    start = time.monotonic()
    before = os.times()
    result = subprocess.run(command)
    after = os.times()
    wall = time.monotonic() - start
    core = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    code, probes = result.returncode, "-"
    if probes_file is not None and code == 0:
        count, problem = probe_count(probes_file)
        if problem:
            print(f"stage {name}: {problem}", file=sys.stderr)
            code = 1
        else:
            probes = str(count)
    with open(log, "a") as handle:
        handle.write(f"{name}\t{wall:.1f}\t{core:.1f}\t{code}\t{probes}\n")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv))

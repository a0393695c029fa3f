# ============================================================================
# stage.py    run one CI stage and log its wall and core time
# ============================================================================

import os
import subprocess
import sys
import time


def main(argv):
    if len(argv) < 5 or argv[3] != "--":
        print("usage: stage.py LOG NAME -- COMMAND ...", file=sys.stderr)
        return 2
    log, name, command = argv[1], argv[2], argv[4:]
    start = time.monotonic()
    before = os.times()
    result = subprocess.run(command)
    after = os.times()
    wall = time.monotonic() - start
    core = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    with open(log, "a") as handle:
        handle.write(f"{name}\t{wall:.1f}\t{core:.1f}\t{result.returncode}\n")
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))

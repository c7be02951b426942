import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(tool, *args, timeout=120):
    """tools/TOOL's command line: the process and the figures it printed"""
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", tool), *map(str, args)],
                       capture_output=True, text=True, timeout=timeout)
    found = {}
    for text in p.stdout.splitlines():
        m = FIGURE.match(text)
        if m:
            found[m.group(1)] = float(m.group(2))
    return p, found

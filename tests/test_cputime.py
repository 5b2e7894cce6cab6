import subprocess
import sys

from benches import cputime


def test_line_gives_wall_and_cpu():
    assert cputime.line("lane", 612.4, 1530.6) == "lane bench time: wall 612 s, cpu 1531 s"


def test_a_child_that_was_waited_for_counts():
    before = cputime.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    assert cputime.cpu_seconds() - before >= 0.25

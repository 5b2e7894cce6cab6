"""Wall and CPU time of a bench, written to its log when it exits."""
import atexit
import resource
import sys
import time


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def line(name, wall, cpu):
    return f"{name} bench time: wall {wall:.0f} s, cpu {cpu:.0f} s"


def report(name):
    started = time.time()
    atexit.register(lambda: print(line(name, time.time() - started, cpu_seconds()), file=sys.stderr, flush=True))

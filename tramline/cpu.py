import resource
from contextlib import contextmanager


def seconds(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def children_seconds():
    """CPU of every finished simulator and other child process of this one."""
    return seconds(resource.RUSAGE_CHILDREN)


def own_seconds():
    return seconds(resource.RUSAGE_SELF)


@contextmanager
def part(name, spent=None, say=None):
    """Print the CPU spent in one part of a bench as a comment line, and add it to spent.

    The children's CPU counts only processes that have ended and been waited for, which every
    simulator run of the benches has by the time its call returns.
    """
    children, own = children_seconds(), own_seconds()
    try:
        yield
    finally:
        simulators = children_seconds() - children
        python = own_seconds() - own
        if spent is not None:
            spent[name] = spent.get(name, 0.0) + simulators + python
        line = f"# cpu {name}: {simulators:.1f} s of simulators and {python:.1f} s of Python"
        if say is None:
            print(line, flush=True)
        else:
            say(line)

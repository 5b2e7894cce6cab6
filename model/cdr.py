"""Alexander phase detection and the 0 ppm bang-bang search for the data interpolator code.

Data sample d_k, the edge sample e_k half a UI later, then d_(k+1). On a transition,
e_k equal to d_k means the clock is early and the code must rise; e_k equal to d_(k+1)
means it is late and the code must fall. At 0 ppm the loop walks the code by the sign
of its summed votes and settles dithering across the code where the votes balance."""
import numpy as np

STEPS = 64
EDGE_OFFSET = 16


def edge_code(code):
    return (code + EDGE_OFFSET) % STEPS


def alexander(data, edges):
    """Early minus late votes, and the number of transitions, of interleaved samples."""
    data = np.asarray(data) > 0
    edges = np.asarray(edges) > 0
    if data.shape != edges.shape or data.size < 2:
        raise ValueError("data and edge samples must be equal rows")
    change = data[:-1] != data[1:]
    early = np.count_nonzero(change & (edges[:-1] == data[:-1]))
    late = np.count_nonzero(change & (edges[:-1] == data[1:]))
    return int(early - late), int(np.count_nonzero(change))


def search(vote, start, limit=2 * STEPS):
    """Bang-bang walk from a start code until it turns back on itself.

    vote(code) gives the mean vote, early minus late over transitions, with the data
    interpolator at that code. The walk moves one code per decision and stops when it
    returns to the code it came from; of the two codes it then dithers between, the one
    whose votes are nearer balance is returned."""
    cache = {}

    def mean(code):
        if code not in cache:
            cache[code] = float(vote(code))
        return cache[code]

    code = start % STEPS
    previous = None
    for _ in range(limit):
        direction = 1 if mean(code) > 0 else -1
        following = (code + direction) % STEPS
        if following == previous:
            return min((code, following), key=lambda c: (abs(mean(c)), c)), cache
        previous, code = code, following
    raise RuntimeError(f"the bang-bang search did not settle within {limit} steps")

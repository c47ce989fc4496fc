PERIOD = 5e-9
FIRST_EDGE = 5e-9         # edge 0 of the bench clock
LAUNCH = 0.5e-9           # code k reaches d this long after edge k
RESET_ASSERT = 0.5e-9     # d_cosim sees no edge on a reset that is low from time 0
RESET_RELEASE = 2e-9
LATENCY = 1               # clocks from the edge that launches a code to the output
SETTLED_SPAN = 0.5e-9     # a settled sample is the mean over this span before its window closes


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def launch_time(index):
    return edge_time(index) + LAUNCH


def output_window(index):
    """Edge indices that open and close the output window of the code at this index."""
    return index + LATENCY, index + LATENCY + 1

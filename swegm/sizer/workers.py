# ----------------------------------------------------------------------------
# workers.py: worker processes of the sizer's search
# ----------------------------------------------------------------------------

import ctypes
import functools
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from swegm.sizer.spec import SizingError


THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")


OPENBLAS_NAMES = ("openblas_{}_num_threads", "openblas_{}_num_threads64_",
                  "scipy_openblas_{}_num_threads", "scipy_openblas_{}_num_threads64_")


# models, budget and bank of a worker, set as it starts
_search = {}


def cores():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def _in_worker(task, item):
    return task(_search, item)


def _start_worker(search):
    for name in THREAD_VARIABLES:
        os.environ[name] = "1"
    _search.clear()
    _search.update(search)


def openblas():
    """Functions that get and set the thread count of each OpenBLAS in this process."""
    with open("/proc/self/maps") as maps:
        paths = sorted({line.split()[-1] for line in maps if len(line.split()) == 6})
    found = []
    for path in paths:
        if "openblas" not in Path(path).name.lower():
            continue
        library = ctypes.CDLL(path)
        for name in OPENBLAS_NAMES:
            if hasattr(library, name.format("get")) and hasattr(library, name.format("set")):
                found.append((getattr(library, name.format("get")),
                              getattr(library, name.format("set"))))
                break
        else:
            raise SizingError(f"cannot set the thread count of {path}")
    return found


class Runner:
    """Maps a task over items in their order, here or in forked workers.

    Forked workers share the loaded tables with the sizer, which spares
    each of them the loading of its own copy.
    """

    def __init__(self, jobs, search):
        self.jobs, self.search, self.pool = jobs, search, None

    def __enter__(self):
        if self.jobs == 1:
            return self.run

        # OpenBLAS reads its thread count at import, and a forked worker
        # starts that many threads again on its first call. The count is set
        # to one while the workers are forked, and restored after. A pool
        # that forks forks all its workers on the first task.
        libraries = openblas()
        counts = [get() for get, _ in libraries]
        try:
            for _, set_count in libraries:
                set_count(1)
            self.pool = ProcessPoolExecutor(self.jobs, multiprocessing.get_context("fork"),
                                            initializer=_start_worker, initargs=(self.search,))
            self.pool.submit(int).result()
        except BrokenProcessPool as error:
            self.__exit__()
            raise SizingError(f"a search worker stopped as it started ({error})") from None
        except BaseException:
            self.__exit__()
            raise
        finally:
            for (_, set_count), count in zip(libraries, counts):
                set_count(count)
        return self.run

    def __exit__(self, *error):
        if self.pool is not None:
            self.pool.shutdown(wait=True, cancel_futures=True)
        return False

    def run(self, task, items, chunk):
        if self.pool is None:
            yield from map(functools.partial(task, self.search), items)
            return
        try:
            yield from self.pool.map(functools.partial(_in_worker, task), items,
                                     chunksize=chunk)
        except BrokenProcessPool as error:
            raise SizingError(f"a search worker stopped ({error})") from None

import os

import pytest


@pytest.fixture(scope="session")
def pool_workers():
    """Workers for a pool that a test starts itself: this process's share of its cores.

    Under pytest-xdist each worker already takes a core. A pool with one ngspice per core
    on top of that only time-shares the cores and loads the models more often.
    """
    cores = len(os.sched_getaffinity(0))
    sharing = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return max(1, cores // sharing)

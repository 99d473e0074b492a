import re
import socket
import sys
import threading
import time
import uuid

import pytest
from distributed import Client, LocalCluster

from fadeage import spice
from fadeage.characterise.statics import simulate_statics
from fadeage.kit import corner as corner_module

KIT = "ihp-sg13g2"
CELL = "inv_4"
VDD = 1.20

# slew, load and stop time of the pin capacitance transients
CAPACITANCE = (100e-12, 1e-15, 2e-9)

# short enough for the tests, long enough for a local scheduler
CONNECT_SECONDS = 1


def point_at(scope_roots, runs):
    corner_module.SCOPE_ROOTS = scope_roots
    spice.RUN_DIR = runs


def closed_port():
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        return probe.getsockname()[1]


# Same jobs on Dask and in the local pool

@pytest.mark.ngspice
def test_dask_workers_give_the_pool_results(cell_netlist, tmp_path):
    _, _, corner = cell_netlist(KIT, CELL, VDD)
    tasks = [(simulate_statics, (KIT, corner, CELL, CAPACITANCE)), (simulate_statics, (KIT, corner, CELL))]

    # The pool forks this process, so it runs before Dask starts threads here.
    pooled = spice.run_all(tasks, "pool")

    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        # Dask workers are fresh processes that miss the fixture's build folder, so they are told it.
        with Client(cluster) as client:
            client.run(point_at, corner_module.SCOPE_ROOTS, tmp_path / "dask_runs")

        executor = spice.make_executor(cluster.scheduler_address)
        try:
            sent = spice.run_all(tasks, "dask", executor)
            repeated = spice.run_all([(uuid.uuid4, ()), (uuid.uuid4, ())], "repeat", executor)
        finally:
            executor.shutdown()
        assert executor.client.status == "closed"

    for pool_result, dask_result in zip(pooled, sent):
        assert dask_result[:3] == pool_result[:3]
        assert dask_result[3].folder.parent == tmp_path / "dask_runs"
    assert sent[0][1] and not sent[1][1]
    assert [item["inputs"] for item in sent[0][0]] == [{"A": 0}, {"A": 1}]

    # a job sent twice runs twice
    assert repeated[0] != repeated[1]


# Scheduler that cannot serve

def test_a_closed_port_fails_within_the_time_out(monkeypatch):
    monkeypatch.setattr(spice, "CONNECT_SECONDS", CONNECT_SECONDS)
    address = f"tcp://127.0.0.1:{closed_port()}"
    started = time.monotonic()
    with pytest.raises(spice.SpiceError, match=f"no Dask scheduler answered at {address} after {CONNECT_SECONDS} s"):
        spice.make_executor(address)
    assert time.monotonic() - started < CONNECT_SECONDS + 2


def test_a_scheduler_without_workers_fails(monkeypatch):
    monkeypatch.setattr(spice, "CONNECT_SECONDS", CONNECT_SECONDS)
    with LocalCluster(n_workers=0, processes=True, dashboard_address=None) as cluster:
        address = cluster.scheduler_address
        with pytest.raises(spice.SpiceError, match=f"scheduler at {address} had no worker after {CONNECT_SECONDS} s"):
            spice.make_executor(address)


def test_a_lost_scheduler_fails_its_jobs():
    with LocalCluster(n_workers=1, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        executor = spice.make_executor(cluster.scheduler_address)

        # a second client stops the scheduler and its worker a second into the job
        stopper = Client(cluster)
        threading.Timer(1, stopper.shutdown).start()
        started = time.monotonic()
        try:
            with pytest.raises(spice.SpiceError, match=f"scheduler at {cluster.scheduler_address} was lost"):
                spice.run_all([(time.sleep, (30,))], "sleep", executor)
        finally:
            executor.shutdown()
            stopper.close()
    assert time.monotonic() - started < 10


@pytest.mark.parametrize("address", ["", "tcp://", "tcp://127.0.0.1", "127.0.0.1:port", "tcp://127.0.0.1:0",
                                     "tcp://127.0.0.1:65536", "udp://127.0.0.1:8786"])
def test_a_garbled_address_fails_at_once(address):
    started = time.monotonic()
    with pytest.raises(spice.SpiceError, match=f"'{re.escape(address)}' is not a Dask scheduler address"):
        spice.make_executor(address)
    assert time.monotonic() - started < 1


@pytest.mark.parametrize("address", ["tcp://127.0.0.1:1", "tcp://127.0.0.1:65535", "127.0.0.1:8786"])
def test_a_good_address_passes_the_check(address):
    spice.check_scheduler_address(address)


def test_a_missing_distributed_package_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "distributed", None)
    with pytest.raises(spice.SpiceError, match="'distributed' is not installed"):
        spice.make_executor("tcp://127.0.0.1:8786")


def test_no_scheduler_gives_the_local_pool():
    executor = spice.make_executor()
    try:
        assert executor.submit(sum, (1, 2)).result() == 3
    finally:
        executor.shutdown()

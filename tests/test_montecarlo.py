"""Proofs that the Monte Carlo mismatch really varies, reproduces per seed, and matches the library."""
import numpy as np
import pytest

from latchmargin import runner
from latchmargin.benches import mismatch

TWO_N = [{"kind": "n", "w": 0.42, "l": 0.15}, {"kind": "n", "w": 0.42, "l": 0.15}]


def _vth(samples, devices=TWO_N, tag=""):
    job = mismatch.jobs(samples=samples, devices=devices)[0]
    job.tag = tag
    return runner.run_one(job).measures


def test_a_two_samples_differ():
    m = _vth([1, 2])
    assert m[1]["vth1"] != m[2]["vth1"]
    assert abs(m[1]["vth1"] - m[2]["vth1"]) > 1e-4


def test_b_a_seed_reproduces_its_sample_exactly_alone_or_in_a_batch():
    batch = _vth([5, 6, 7], tag="batch")
    alone = _vth([6], tag="alone")
    again = _vth([6], tag="again")
    assert alone[6] == again[6] == batch[6]


def test_c_two_devices_of_one_sample_draw_differently():
    m = _vth([3])
    assert m[3]["vth1"] != m[3]["vth2"]


def test_c_nominal_has_no_mismatch():
    job = mismatch.jobs(devices=TWO_N)[0]
    m = runner.run_one(job).nominal
    assert m["vth1"] == m["vth2"]


@pytest.mark.parametrize("dev", mismatch.DEVICES, ids=lambda d: f"{d['kind']}{d['w']}x{d['l']}")
def test_d_threshold_spread_matches_library_mismatch_model(dev):
    """200 samples: sigma within 15% of the library's slope/sqrt(W*L)*f(W,L) (3x the standard error
    of a 200-sample sigma, 1/sqrt(400) = 5%)."""
    n = 200
    m = _vth(list(range(1, n + 1)), devices=[dev], tag=f"{dev['kind']}{dev['w']}")
    v = np.array([m[k]["vth1"] for k in range(1, n + 1)])
    want = mismatch.predicted_sigma(dev["kind"], dev["w"], dev["l"])
    got = v.std(ddof=1)
    assert abs(got / want - 1) < 0.15, (got, want)


def test_predicted_sigma_scales_with_area():
    a = mismatch.predicted_sigma("p", 0.42, 0.15)
    b = mismatch.predicted_sigma("p", 1.68, 0.60)
    assert 3.0 < a / b < 5.0    # 4x in sqrt(W*L), modulo the library's geometry factor


def test_dask_executor_gives_identical_samples():
    import distributed     # the project's `dask` extra (pyproject.toml), installed by the Makefile
    local = _vth([8, 9], tag="local")
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True,
                                  dashboard_address=None) as cluster, distributed.Client(cluster) as client:
        job = mismatch.jobs(samples=[8, 9], devices=TWO_N)[0]
        job.tag = "dask"
        r = runner.run([job], executor=client.get_executor())[0]
    assert r.measures == local

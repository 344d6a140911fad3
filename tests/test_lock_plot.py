# SPDX-License-Identifier: Apache-2.0
"""lock_plot.transient reads phase error and vc at each reference edge of a whole run's lock.txt."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock_plot  # noqa: E402
import lockmeas  # noqa: E402

VDD = 0.7


def write_run(folder, lag, cycles=70):
    """Square ref at 250 MHz, fb lagging by `lag` s, vc ramping 0.30 to 0.40 V."""
    time = np.arange(0, cycles * 4e-9, 10e-12)
    ref = np.where((time % 4e-9) < 2e-9, VDD, 0.0)
    fb = np.where(((time - lag) % 4e-9) < 2e-9, VDD, 0.0)
    vc = 0.30 + 0.10 * time / time[-1]
    lines = ["time v(ref) v(fb) v(xpll.vc)"] + [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}"
                                                for t, a, b, c in zip(time, ref, fb, vc)]
    (folder / "lock.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("lag", [50e-12, -120e-12])
def test_error_has_the_lag_and_its_sign(tmp_path, lag):
    write_run(tmp_path, lag)
    cycles, error_ps, vc = lock_plot.transient(tmp_path, VDD)
    assert len(cycles) >= 60
    assert np.allclose(error_ps, lag * 1e12, atol=15)
    assert np.all(np.diff(vc) > 0) and 0.30 <= vc[0] < vc[-1] <= 0.40


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        lock_plot.transient(tmp_path, VDD)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "lock.txt").write_text("time v(ref) v(fb) v(xpll.vc)\n0 0.1 x 0.3\n1e-9 0.1 0.2 0.3\n")
    with pytest.raises(lockmeas.MeasurementError):
        lock_plot.transient(tmp_path, VDD)

import numpy as np
import pytest

from empal.psrr_post import figures, supply_rejection

RATE, FREQ = 100e3, 1e3
VCM, VDD = 0.9, 1.8
STEPS = 20           # time points per clock period


def write_run(folder, supply=10e-3, output=100e-6, tone_amp=0.0, phase=0.7):
    """A run folder whose vout and vdd carry 1 kHz tones of the given amplitudes."""
    start, stop = 20e-6, 3e-3
    time = np.arange(int(round(stop * RATE)) * STEPS) / (RATE * STEPS)
    position = np.round((time * RATE) % 1 * STEPS).astype(int) % STEPS
    p2 = np.where((position >= 10) & (position < 19), VDD, 0.0)
    angle = 2 * np.pi * FREQ * (time - start)
    on = time >= start
    columns = {
        "time": time, "p2": p2,
        "vo": VCM + 2e-3 + on * output * np.sin(angle + phase),
        "vc": np.full_like(time, VCM),
        "vd": VDD + on * supply * np.sin(angle),
    }
    names = list(columns)
    with open(folder / "filter.dat", "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    (folder / "run.sp").write_text(
        "psrr test\n.param tone_amp=0.1\n"
        f".param fclk={RATE} tone_freq={FREQ} tone_start={start} supply_tone={supply}\n"
        f".param tone_amp={tone_amp}\n")
    return folder


def test_known_rejection(tmp_path):
    found = figures(write_run(tmp_path))
    assert found["supply_tone_mv"] == pytest.approx(10, rel=1e-3)
    assert found["output_tone_uv"] == pytest.approx(100, rel=1e-3)
    assert found["rejection_db"] == pytest.approx(40, abs=0.01)


def test_larger_output_gives_less_rejection(tmp_path):
    found = figures(write_run(tmp_path, supply=5e-3, output=500e-6))
    assert found["rejection_db"] == pytest.approx(20, abs=0.01)


def test_a_tone_on_vin_is_refused(tmp_path):
    with pytest.raises(ValueError):
        figures(write_run(tmp_path, tone_amp=0.1))


def test_no_supply_tone_is_refused():
    with pytest.raises(ValueError):
        supply_rejection(np.zeros(200), 0.0, RATE, FREQ)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "filter.dat").read_text().splitlines()
    kept = [" ".join(line.split()[:4]) for line in text]
    (tmp_path / "filter.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(KeyError):
        figures(tmp_path)

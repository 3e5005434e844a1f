"""The model's fit without a simulator: K_V and K_VP from ring runs (benches/charz.py, benches/loop.py) and the
fitted loop of bench model (K_VP on the proportional path, the PFD's sampling delay T_d = T_ref / 2), with
every ring run answered by a typed-in ring:

  F(band, vctrl, vbp) = 1.6 GHz / 1.25^band x exp(-3 (vctrl - 0.4)) + K_VP (vbp - vctrl - 4 mV),
  vbp = vctrl + 4 mV + 5 kOhm x i_prop,  K_VP = -1.5 GHz/V.

Its K_V by the central difference over +-10 mV is -F sinh(0.03) / 0.01 = -3.00045 F per volt; its K_VP
from -+3 uA into iprop is -1.5 GHz/V exactly.
"""
import importlib.util
import math
import re
import types
from pathlib import Path

import numpy as np
import pytest

from model import loop


def approx(expected, rel=1e-9, **kw):
    """pytest.approx with no absolute floor (its default 1e-12 would pass any picosecond or smaller figure)."""
    kw.setdefault("abs", 0.0)
    return pytest.approx(expected, rel=rel, **kw)


ROOT = Path(__file__).resolve().parent.parent


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


model_bench = _load("model_bench_fit", ROOT / "benches/model.py")
loop_bench = _load("loop_bench_fit", ROOT / "benches/loop.py")

K_VP = -1.5e9
R_IPROP = 5e3
OFF = 0.004
I_U = 0.39e-6                      # pump unit current, A
FP = 50e6                          # vbp pole, Hz
KV_FACTOR = -math.sinh(0.03) / 0.01    # K_V / F of the central difference: -3.00045 /V


def f_band(band, v):
    return 1.6e9 / 1.25 ** band * math.exp(-3.0 * (v - 0.4))


def ring_run(b, band, v, f_est, tag, i_prop=0.0):
    vbp = v + OFF + R_IPROP * i_prop
    return f_band(band, v) + K_VP * (vbp - v - OFF), vbp


def band_table(b=None, window=(0.4, 0.7), points=5, log=None):
    return {bd: [(float(v), f_band(bd, float(v))) for v in np.linspace(window[0], window[1], points)]
            for bd in range(8)}


def dc_sweep(b, icodes, pcode, t_reset):
    vc = np.round(np.arange(0.2, 1.0001, 0.01), 4)
    codes = {"lsb": (1, "vctrl")}
    codes.update({f"i{c}": (c, "vctrl") for c in sorted(set(icodes))})
    codes[f"p{pcode}"] = (pcode, "vbp")
    pumps = {k: {"up": np.full(vc.size, c * I_U), "dn": np.full(vc.size, c * I_U)} for k, (c, _) in codes.items()}
    return {"vs_nominal_worst": (0.0, "lsb", "up"), "vctrl": vc, "i_d": np.full(vc.size, 50e-6),
            "vbp": vc + OFF, "pumps": pumps, "codes": codes, "window": (0.4, 0.7)}


def vbp_impedance(b, vlist, pcode):
    return {v: (R_IPROP, FP, 1 / (2 * math.pi * R_IPROP * FP)) for v in vlist}


# ---- K_V and K_VP from ring runs ----------------------------------------------------------------------

def test_gain_kv_known_answer_and_sign():
    """F = 1 GHz - 3 GHz/V (v - 0.5): 1.03 GHz at 0.49 V, 0.97 GHz at 0.51 V: K_V = -3 GHz/V."""
    charz = model_bench.charz
    assert charz.gain_kv(1.03e9, 0.97e9, 0.01) == approx(-3e9, rel=1e-12)
    assert charz.gain_kv(0.97e9, 1.03e9, 0.01) == approx(+3e9, rel=1e-12)     # runs swapped: sign flips
    assert charz.gain_kv(1.03e9, 0.97e9, 0.02) == approx(-1.5e9, rel=1e-12)
    for bad in ((float("nan"), 0.97e9, 0.01), (1.03e9, -1.0, 0.01), (1.03e9, 0.97e9, 0.0)):
        with pytest.raises(charz.CharzError):
            charz.gain_kv(*bad)


def test_gain_kvp_known_answer_and_sign():
    """-+3 uA into iprop moves vbp 0.485 -> 0.515 V and F 1.03 -> 0.97 GHz: K_VP = -2 GHz/V; the pair listed the
    other way round gives the same slope, F alone swapped the opposite sign."""
    charz = model_bench.charz
    assert charz.gain_kvp((1.03e9, 0.485), (0.97e9, 0.515)) == approx(-2e9, rel=1e-9)
    assert charz.gain_kvp((0.97e9, 0.515), (1.03e9, 0.485)) == approx(-2e9, rel=1e-9)
    assert charz.gain_kvp((0.97e9, 0.485), (1.03e9, 0.515)) == approx(+2e9, rel=1e-9)
    with pytest.raises(charz.CharzError, match="does not move"):
        charz.gain_kvp((1.03e9, 0.5), (0.97e9, 0.5))
    with pytest.raises(charz.CharzError):
        charz.gain_kvp((1.03e9, float("nan")), (0.97e9, 0.515))


def test_lock_point_gains_from_typed_ring(monkeypatch):
    charz = model_bench.charz
    monkeypatch.setattr(charz, "ring_run", ring_run)
    q = charz.lock_point(None, band_table(), 1.0e9, 0.55, "n20", log=lambda s: None)
    assert q["band"] == 0
    assert q["v_lock"] == approx(0.4 + math.log(1.6) / 3, abs=1e-9)
    assert q["kv"] == approx(1.0e9 * KV_FACTOR, rel=1e-6)             # -3.00045 GHz/V
    assert q["kvp"] == approx(K_VP, rel=1e-6)
    assert q["dvbp_per_a"] == approx(R_IPROP, rel=1e-9)
    # 0.6 GHz: band 2 (0.653 GHz at the preset level, nearer than band 3's 0.522)
    q12 = charz.lock_point(None, band_table(), 0.6e9, 0.55, "n12", log=lambda s: None)
    assert q12["band"] == 2 and q12["kv"] == approx(0.6e9 * KV_FACTOR, rel=1e-6)
    assert q12["kvp"] == approx(K_VP, rel=1e-6)


def test_loop_bench_characterisation_gains(monkeypatch):
    charz = loop_bench.charz
    monkeypatch.setattr(charz, "ring_run", ring_run)
    monkeypatch.setattr(charz, "dc_sweep", dc_sweep)
    monkeypatch.setattr(charz, "vbp_impedance", vbp_impedance)
    out = {}
    loop_bench.model_characterisation(None, 0, 165e-12, 12, 0.55, 1e-7, 160e-12, 1e9, out)
    lp = out["lp"]
    assert lp["v_lock"] == 0.55
    assert lp["kv"] == approx(f_band(0, 0.55) * KV_FACTOR, rel=1e-6)
    assert lp["kvp"] == approx(K_VP, rel=1e-6)
    assert len(out["pts"]) == charz.RING_POINTS and out["pts"][0] == (0.4, approx(f_band(0, 0.4)))


# ---- the fitted loop of bench model --------------------------------------------------------------------

def run_model_bench(monkeypatch, tmp_path, capsys):
    charz = model_bench.charz
    bench = types.SimpleNamespace(header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", workdir=tmp_path,
                                  vdd=1.2, corner="tt", runs=0, cp_unit=1024)
    monkeypatch.setattr(charz.Bench, "from_env", classmethod(lambda cls: bench))
    monkeypatch.setattr(charz, "pfd_timing", lambda b: {"t_reset": 165e-12, "delay": 40e-12})
    monkeypatch.setattr(charz, "preset", lambda b: {"v_preset": 0.55, "tau_preset": 1e-7, "c1": 160e-12})
    monkeypatch.setattr(charz, "dc_sweep", dc_sweep)
    monkeypatch.setattr(charz, "band_table", band_table)
    monkeypatch.setattr(charz, "ring_run", ring_run)
    monkeypatch.setattr(charz, "vbp_impedance", vbp_impedance)
    monkeypatch.setattr(model_bench, "optional_module", lambda path, name: None)
    model_bench.main()
    text = capsys.readouterr().out
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def expected(n, icode, f_t, pcode, **over):
    p = dict(K_V=f_t * KV_FACTOR, K_VP=K_VP, N=n, f_ref=50e6, I1=icode * I_U, I2=pcode * I_U,
             C1=160e-12, C2=1 / (2 * math.pi * R_IPROP * FP), R_eff=R_IPROP, T_d=10e-9)
    p.update(over)
    return loop.summary(p)


def test_model_bench_fit_kvp_and_sampling_delay(monkeypatch, tmp_path, capsys):
    got = run_model_bench(monkeypatch, tmp_path, capsys)
    # the typed ring locks N = 20 in band 0 (the logic's PCODE_B0, 63) and N = 12 in band 2 (PCODE, 58)
    for n, band, pcode in ((12, 2, 58), (20, 0, 63)):
        assert (got[f"fit_n{n}_band"], got[f"fit_n{n}_pcode"]) == (band, pcode)
        assert got[f"fit_n{n}_i2_ua"] == approx(pcode * I_U * 1e6, abs=6e-5)
    for n, f_t in ((12, 0.6e9), (20, 1.0e9)):
        icode, pcode = int(got[f"fit_n{n}_icode"]), int(got[f"fit_n{n}_pcode"])
        assert got[f"fit_n{n}_kvp_ratio"] == approx(K_VP / (f_t * KV_FACTOR), abs=6e-5)
        s = expected(n, icode, f_t, pcode)
        assert got[f"fit_n{n}_zeta"] == approx(s["zeta"], abs=6e-5)
        assert got[f"fit_n{n}_crossover_mhz"] == approx(s["crossover_mhz"], abs=6e-5)
        assert got[f"fit_n{n}_phase_margin_deg"] == approx(s["phase_margin_deg"], abs=6e-3)
        # the figures above tell the fit's K_VP from K_V, and T_ref / 2 from no delay or a whole period
        assert abs(expected(n, icode, f_t, pcode, K_VP=f_t * KV_FACTOR)["zeta"] - s["zeta"]) > 0.01
        for t_d in (0.0, 20e-9):
            assert abs(expected(n, icode, f_t, pcode, T_d=t_d)["phase_margin_deg"] - s["phase_margin_deg"]) > 1.0
        # and the band's code from the other band's (63 against 58)
        other = 58 if pcode == 63 else 63
        assert abs(expected(n, icode, f_t, other)["crossover_mhz"] - s["crossover_mhz"]) > 1e-3
    # the table's lock points (bands 1 and 2 on the typed ring): each at its own band's code
    for n in (14, 16, 18):
        band = int(got[f"table_n{n}_band"])
        pcode = 63 if band == 0 else 58
        assert got[f"table_n{n}_pcode"] == pcode
        assert got[f"table_n{n}_i2_ua"] == approx(pcode * I_U * 1e6, abs=6e-5)
    # the parameter file carries the 1 GHz lock point's kvp_ratio
    params = model_bench.charz.read_params(tmp_path / "model_params.txt")
    assert params["kvp_ratio"] == approx(K_VP / (1e9 * KV_FACTOR), abs=1e-5)

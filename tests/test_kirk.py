"""jetclock.kirk against hand calculations at one point."""

import math

import pytest

from jetclock import kirk
from jetclock.tools import ToolError

# near the thesis's Table 4.1 orders of magnitude, round for the hand figures
P = kirk.Params(beta_f=100.0, i_kf=4e-3, tau_f=20e-12, c_c=0.5e-12, c_cs=1e-12,
                r_c=20.0, i_ds=1e-3, vbe_on=0.8, c_1=0.5e-12)
CL = 10e-12
VS = 4.0


def close(a, b):
    return a == pytest.approx(b, rel=1e-4)


def test_beta_f_prime():
    # 1/beta' = 1/100 + 0.5/(1 + 10) = 0.0554545
    assert close(kirk.beta_f_prime(P, CL), 18.0328)


def test_tau_f_prime():
    # 20 ps + 20 ohm * 0.5 pF
    assert close(kirk.tau_f_prime(P), 30e-12)


def test_beta_star_and_tau_star():
    # sqrt(4 mA * 18.0328 / 1 mA) = 8.4930; times 30 ps
    assert close(kirk.beta_star(P, CL), 8.4930)
    assert close(kirk.tau_star(P, CL), 254.79e-12)


def test_i_c_gp():
    # sqrt(4 mA * 100 * 1 mA)
    assert close(kirk.i_c_gp(P), 20e-3)


def test_collector_current_and_slope():
    # (4.13) at t = tau*: 8.4930 * 1 mA * (1 - 1/e) = 5.3685 mA; (4.16) over 11 pF
    ts = 254.79e-12
    assert close(kirk.i_c_high(P, CL, ts), 5.3685e-3)
    assert close(kirk.dv_dt(P, CL, ts), 5.3685e-3 / 11e-12)
    # its slope at t = 0 is I_DS / tau_F' (4.8), and it ends at beta* I_DS (4.14)
    h = 1e-15
    assert kirk.i_c_high(P, CL, h) / h == pytest.approx(1e-3 / 30e-12, rel=1e-3)
    assert close(kirk.i_c_high(P, CL, 1e-6), 8.4930e-3)


def test_tau_0():
    # 0.5 * 4 V * 11 pF / sqrt(4 mA * 100 * 1 mA) = 22 pC / 20 mA
    assert close(kirk.tau_0(P, CL, VS), 1.1e-9)


def test_criterion():
    assert close(kirk.criterion(P, CL, VS), 1100 / 254.79)


def test_tau_d_high_and_low():
    # 1100 + 254.79 (1 - exp(-4.3173)) = 1351.39 ps; sqrt(2 * 254.79 * 1100) = 748.69 ps
    assert close(kirk.tau_d_high(P, CL, VS), 1351.39e-12)
    assert close(kirk.tau_d_low(P, CL, VS), 748.69e-12)


def test_exact_delay_of_4_17():
    # tau_d = 2 tau* gives tau_0 = tau* (2 - (1 - exp(-2))) = 1.135335 tau*; at
    # V_S = 4 V tau_0 is 1100 ps, so V_S = 4 * 1.135335 * 254.79 / 1100 puts it there
    v_s = VS * 1.135335 * 254.79 / 1100
    assert kirk.tau_d_exact(P, CL, v_s) == pytest.approx(2 * 254.79e-12, rel=1e-5)


def test_approximations_meet_the_exact_delay_at_their_ends():
    # (4.19) far above tau_0 / tau* = 1, (4.20) far below
    assert kirk.tau_d_high(P, CL, VS * 30) == pytest.approx(kirk.tau_d_exact(P, CL, VS * 30), rel=0.01)
    assert kirk.tau_d_low(P, CL, VS / 1e4) == pytest.approx(kirk.tau_d_exact(P, CL, VS / 1e4), rel=0.01)


def test_turn_on():
    # 0.8 V * 0.5 pF / 1 mA
    assert close(kirk.turn_on(P), 0.4e-9)


def test_tau_d_takes_high_injection_above_one():
    assert close(kirk.tau_d(P, CL, VS), 400e-12 + 1351.39e-12)


def test_empirical():
    # 0.4 ns + 0.5 * 10 pF * 4 V / 20 mA
    assert close(kirk.tau_d_empirical(P, CL, VS), 1.4e-9)
    assert close(kirk.tau_d_empirical(P, CL, VS, a=1.0), 2.4e-9)


def test_low_injection_form_matches_its_second_line():
    # (4.20): sqrt(2 tau* tau_0) = sqrt(tau_F' (C_CS + C_L) V_S / I_DS) when beta' = beta
    p = kirk.Params(**{**P.__dict__, "c_c": 1e-18, "r_c": 1e-6})
    assert kirk.tau_d_low(p, CL, VS) == pytest.approx(math.sqrt(20e-12 * 11e-12 * VS / 1e-3), rel=1e-4)


def test_criterion_just_either_side_of_one():
    # tau_0 / tau* is proportional to V_S: it is 1 at this swing
    v1 = VS / kirk.criterion(P, CL, VS)
    below, above = v1 * 0.999, v1 * 1.001
    assert kirk.criterion(P, CL, below) < 1.0 < kirk.criterion(P, CL, above)
    assert kirk.tau_d(P, CL, below) == kirk.turn_on(P) + kirk.tau_d_low(P, CL, below)
    assert kirk.tau_d(P, CL, above) == kirk.turn_on(P) + kirk.tau_d_high(P, CL, above)


def test_from_figures_scales_to_si():
    f = {"beta_f": 100, "ikf_ma": 4, "tau_f_ps": 20, "c_c_ff": 500, "c_cs_ff": 1000,
         "r_c_ohm": 20, "i_ds_ma": 1, "vbe_on_v": 0.8, "c_1_ff": 500}
    p = kirk.from_figures(f)
    for name in ("beta_f", "i_kf", "tau_f", "c_c", "c_cs", "r_c", "i_ds", "vbe_on", "c_1"):
        assert getattr(p, name) == pytest.approx(getattr(P, name), rel=1e-12)


def test_missing_figure_fails():
    f = {"beta_f": 100, "ikf_ma": 4, "tau_f_ps": 20, "c_c_ff": 500, "c_cs_ff": 1000,
         "r_c_ohm": 20, "i_ds_ma": 1, "vbe_on_v": 0.8}
    with pytest.raises(ToolError, match="c_1_ff"):
        kirk.from_figures(f)


@pytest.mark.parametrize("bad", [0.0, -1e-3, float("nan"), float("inf"), "4e-3", None, True])
def test_garbled_parameter_fails(bad):
    with pytest.raises(ToolError, match="i_kf"):
        kirk.Params(**{**P.__dict__, "i_kf": bad})


@pytest.mark.parametrize("c_l, v_s", [(0.0, VS), (CL, 0.0), (-CL, VS), (CL, float("nan")), ("10p", VS)])
def test_garbled_load_or_swing_fails(c_l, v_s):
    with pytest.raises(ToolError):
        kirk.tau_d(P, c_l, v_s)
    with pytest.raises(ToolError):
        kirk.tau_d_empirical(P, c_l, v_s)

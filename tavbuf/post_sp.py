"""S-parameter post step"""

from . import measure, wrdata
from .post import main_guard, report, run_dir

# Vectors as benches/sp.sp writes them with wr_vecnames
# The driving source comes first, so exchanged files fail on their names.
FORWARD = ("v(src_in)", "v(port_in)", "v(port_out)")
REVERSE = ("v(src_out)", "v(port_in)", "v(port_out)")


def figures(folder):
    scale, forward = wrdata.read(folder / "sp_fwd.txt", names=FORWARD, complex_values=True,
                                 scale="frequency")
    reverse_scale, reverse = wrdata.read(folder / "sp_rev.txt", names=REVERSE, complex_values=True,
                                         scale="frequency")
    if len(scale) != len(reverse_scale) or (scale != reverse_scale).any():
        raise measure.MeasureError("forward and reverse sweeps differ")
    s11, s21, s12, s22 = measure.s_parameters(forward, reverse)
    return {
        "s21_100m_db": float(measure.value_at(scale, measure.db(s21), 100e6)),
        "bw_mhz": measure.bandwidth(scale, s21) / 1e6,
        "match_db": measure.match(scale, s11, s22),
        "peaking_db": measure.peaking(scale, s21),
        "mu_min": measure.mu_min(scale, s11, s21, s12, s22),
    }


def main():
    main_guard(lambda: report(figures(run_dir())))


if __name__ == "__main__":
    main()

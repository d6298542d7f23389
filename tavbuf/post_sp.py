"""S-parameter post step"""

from . import measure, wrdata
from .post import main_guard, report, run_dir

# Vectors as benches/sp.sp writes them with wr_vecnames
# The driving source comes first, so exchanged files fail on their names.
FORWARD = ("v(src_in)", "v(port_in)", "v(port_out)")
REVERSE = ("v(src_out)", "v(port_in)", "v(port_out)")


def read_sweeps(forward_path, reverse_path):
    """Frequency and (S11, S21, S12, S22) from the forward and reverse AC files."""
    scale, forward = wrdata.read(forward_path, names=FORWARD, complex_values=True, scale="frequency")
    reverse_scale, reverse = wrdata.read(reverse_path, names=REVERSE, complex_values=True,
                                         scale="frequency")
    if len(scale) != len(reverse_scale) or (scale != reverse_scale).any():
        raise measure.MeasureError(f"{forward_path} and {reverse_path}: forward and reverse sweeps differ")
    return scale, measure.s_parameters(forward, reverse)


def figures(folder):
    scale, (s11, s21, s12, s22) = read_sweeps(folder / "sp_fwd.txt", folder / "sp_rev.txt")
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

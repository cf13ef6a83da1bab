"""dicelo.ngspice.simulate: one session per call; an earlier run's output is never read back."""
import pytest

from dicelo.ngspice import read_wrdata
from dicelo.ngspice import simulate as _simulate
from dicelo.spec import load_spec
from dicelo.tools import ToolError

LIMIT = float(load_spec()["charlib"]["ngspice_timeout_s"])


def simulate(*a, **kw):
    return _simulate(*a, timeout=LIMIT, **kw)

DECK = """* a divider
V1 a 0 DC 1
R1 a b 1k
R2 b 0 1k
.control
op
{write}
.endc
.end
"""


def test_a_run_returns_its_own_vectors(tmp_path):
    w = simulate(DECK.format(write="wrdata sim.data v(b)"), tmp_path, "sim", ["v(b)"])
    assert w["v(b)"][0] == pytest.approx(0.5)


def test_an_earlier_runs_output_is_not_read_back(tmp_path):
    # the first run writes sim.data; the second deck writes nothing and must fail
    simulate(DECK.format(write="wrdata sim.data v(b)"), tmp_path, "sim", ["v(b)"])
    assert (tmp_path / "sim.data").is_file()
    with pytest.raises(ToolError, match="wrdata output"):
        simulate(DECK.format(write=""), tmp_path, "sim", ["v(b)"])


def test_a_stale_output_file_planted_before_the_run_is_deleted(tmp_path):
    (tmp_path / "sim.data").write_text(" 0 0.25\n")
    with pytest.raises(ToolError, match="wrdata output"):
        simulate(DECK.format(write=""), tmp_path, "sim", ["v(b)"])


@pytest.mark.parametrize("text, why", [("", "no data"), (" 0 x\n", "unparsed line"),
                                       (" 0 1 0 2\n", "columns")])
def test_garbled_wrdata_fails(tmp_path, text, why):
    f = tmp_path / "g.data"
    f.write_text(text)
    with pytest.raises(ToolError, match=why):
        read_wrdata(f, ["v(b)"])


def test_simulate_takes_its_time_limit_from_the_caller(tmp_path):
    with pytest.raises(TypeError):
        _simulate(DECK.format(write=""), tmp_path, "sim")

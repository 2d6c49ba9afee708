import pytest

from inis_dual import symmetry


def netlist(tmp_path, extra=(), skip=()):
    lines = ["* test", ".subckt integrator1 a b"]
    number = 0
    for p_net, n_net in symmetry.PAIRS:
        for net in (p_net, n_net):
            if net in skip:
                continue
            lines.append(f"Cw{number} {net} vss 10f")
            number += 1
    for a, b, value in extra:
        lines.append(f"Cw{number} {a} {b} {value}")
        number += 1
    lines.append(".ends")
    path = tmp_path / "integrator1.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def rows_by(rows):
    return {(pair, quantity): (p, n, limit, within) for pair, quantity, p, n, limit, within in rows}


def test_totals_and_a_common_line(tmp_path):
    path = netlist(tmp_path, [("top_side_n", "phi2b", "7.88f"), ("top_side_p", "phi2b", "2e-18")])
    rows = rows_by(symmetry.table(symmetry.read_couplings(path)))
    p, n, limit, within = rows[("top_side_p/top_side_n", "phi2b")]
    assert p == pytest.approx(2e-18) and n == pytest.approx(7.88e-15)
    assert limit == pytest.approx(0.2e-15) and not within
    p, n, limit, within = rows[("top_side_p/top_side_n", "total")]
    assert p == pytest.approx(10.002e-15) and n == pytest.approx(17.88e-15)
    assert limit == pytest.approx(0.02 * 17.88e-15) and not within


@pytest.mark.parametrize("order", [(3e-15, 3.05e-15), (3.05e-15, 3e-15)])
def test_dac_lines_mirror_to_their_crossed_twin(tmp_path, order):
    straight_p, crossed_n = order
    path = netlist(tmp_path, [("bottom_ap", "connect_a_straight", straight_p),
                              ("bottom_an", "connect_a_crossed", crossed_n)])
    rows = rows_by(symmetry.table(symmetry.read_couplings(path)))
    p, n, limit, within = rows[("bottom_ap/bottom_an", "connect_a_straight/connect_a_crossed")]
    assert (p, n) == pytest.approx(order) and within
    p, n, _, within = rows[("bottom_ap/bottom_an", "connect_a_crossed/connect_a_straight")]
    assert p == 0 and n == 0 and within


@pytest.mark.parametrize("order", [("1.5f", "0"), ("0", "1.5f")])
def test_outside_in_both_orders(tmp_path, order, capsys):
    path = netlist(tmp_path, [("outp", "phi1", order[0]), ("outn", "phi1", order[1])])
    assert symmetry.main([str(path)]) == 0
    assert symmetry.main([str(path), "--strict"]) == 1
    assert "OUTSIDE" in capsys.readouterr().out


def test_floor_of_one_femtofarad(tmp_path):
    path = netlist(tmp_path, [("outp", "phi1", "0.9f")])
    rows = rows_by(symmetry.table(symmetry.read_couplings(path)))
    assert rows[("outp/outn", "phi1")][3]


def test_missing_file_fails(tmp_path):
    assert symmetry.main([str(tmp_path / "none.spice"), "--strict"]) == 1


def test_garbled_capacitor_fails(tmp_path):
    path = netlist(tmp_path, [("outp", "phi1", "lots")])
    assert symmetry.main([str(path)]) == 1


def test_missing_net_fails(tmp_path):
    path = netlist(tmp_path, skip=("sum_n",))
    assert symmetry.main([str(path)]) == 1


@pytest.mark.parametrize("order", [("2.9f", "2.4f"), ("2.4f", "2.9f")])
def test_cs1_halves_must_match_each_other(tmp_path, order):
    extra = [("bottom_ap", "top_p", order[0]), ("bottom_bp", "top_p", order[1]),
             ("bottom_an", "top_n", "2.6f"), ("bottom_bn", "top_n", "2.6f")]
    rows = rows_by(symmetry.table(symmetry.read_couplings(netlist(tmp_path, extra))))
    a, b, limit, within = rows[("bottom_ap/bottom_bp", "summing group, own less other side")]
    assert (a, b) == pytest.approx((float(order[0][:-1]) * 1e-15, float(order[1][:-1]) * 1e-15))
    assert limit == pytest.approx(0.2e-15) and not within
    assert rows[("bottom_an/bottom_bn", "summing group, own less other side")][3]


def test_coupling_to_the_other_side_counts_against_a_half(tmp_path):
    extra = [("bottom_ap", "top_p", "2.8f"), ("bottom_ap", "top_n", "0.5f"), ("bottom_bp", "top_p", "2.3f")]
    rows = rows_by(symmetry.table(symmetry.read_couplings(netlist(tmp_path, extra))))
    a, b, _, within = rows[("bottom_ap/bottom_bp", "summing group, own less other side")]
    assert a == pytest.approx(2.3e-15) and b == pytest.approx(2.3e-15) and within

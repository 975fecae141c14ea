import pytest

from effort import kitload
from effort.header import HeaderError, cell_text
from effort.kitload import KitLoadError

# A kit-like cell: Z's capacitance 0.005 pF; delay = 0.1 + 2 * external load (pF), independent of slew
KIT_INDEX_1 = [0.01, 0.1, 1.0]
KIT_INDEX_2 = [0.0055, 0.025, 0.105]


def kit_delay(index):
    return 0.1 + 2 * (index - 0.005)


def kit_text(capacitance="0.0050000000", values=None):
    values = values or [[kit_delay(index) for index in KIT_INDEX_2] for _ in KIT_INDEX_1]
    rows = ", \\\n".join('"' + ", ".join(f"{value:.6f}" for value in row) + '"' for row in values)
    return f'''library (kit) {{
    cell ("sky130_fd_sc_hd__inv_2") {{
        area : 1;
    }}
    cell ("sky130_fd_sc_hd__ebufn_4") {{
        pin ("Z") {{
            capacitance : {capacitance};
            direction : "output";
            timing () {{
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {{
                    index_1 ("{', '.join(map(str, KIT_INDEX_1))}");
                    index_2 ("{', '.join(map(str, KIT_INDEX_2))}");
                    values ({rows});
                }}
            }}
            timing () {{
                related_pin : "A";
                timing_type : "combinational";
                when : "!TE_B";
                cell_rise ("del_1_3_3") {{
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0055, 0.025, 0.105");
                    values ("9, 9, 9", "9, 9, 9", "9, 9, 9");
                }}
            }}
        }}
    }}
}}
'''


def ours(own):
    """Our table of the same cell with Z at own pF: delay = 0.1 + 2 * (index - own), on a grid of its own."""
    index_1 = [0.01, 0.3, 1.5]
    index_2 = [own + 0.0005, own + 0.05, own + 0.2]
    return {("A", "combinational"): {"cell_rise": {
        "index_1": index_1, "index_2": index_2,
        "values": [[0.1 + 2 * (index - own) for index in index_2] for _ in index_1]}}}


def test_cell_group_is_found_by_its_braces():
    text = cell_text(kit_text(), "sky130_fd_sc_hd__ebufn_4")
    assert text.startswith('    cell ("sky130_fd_sc_hd__ebufn_4")') and text.endswith("}")
    assert "inv_2" not in text


def test_missing_or_unclosed_cell_fails():
    with pytest.raises(HeaderError, match="no cell"):
        cell_text(kit_text(), "sky130_fd_sc_hd__nokit_1")
    with pytest.raises(HeaderError, match="never closed"):
        cell_text(kit_text()[:-8], "sky130_fd_sc_hd__ebufn_4")
    with pytest.raises(KitLoadError, match="no cell"):
        kitload.read_cell(kit_text(), "sky130_fd_sc_hd__nokit_1", "Z")


def test_groups_without_when_and_the_capacitance_are_read():
    capacitance, groups = kitload.read_cell(kit_text(), "sky130_fd_sc_hd__ebufn_4", "Z")
    assert capacitance == 0.005
    assert list(groups) == [("A", "combinational")]
    assert groups[("A", "combinational")]["cell_rise"]["values"][0][0] == pytest.approx(kit_delay(0.0055))


def test_garbled_table_fails():
    text = kit_text().replace('"0.01, 0.1, 1.0"', '"0.01, x, 1.0"', 1)
    with pytest.raises(KitLoadError, match="not numbers"):
        kitload.read_cell(text, "sky130_fd_sc_hd__ebufn_4", "Z")


def test_equal_load_removes_a_shift_of_the_output_capacitance():
    _, kit = kitload.read_cell(kit_text(), "sky130_fd_sc_hd__ebufn_4", "Z")
    own = 0.009
    at_load = kitload.errors(ours(own), kit, {"rise": own, "fall": 0.008}, 0.005, "load")
    assert len(at_load) == 9 and max(abs(error) for _, _, error in at_load) < 1e-6
    # at equal index ours runs 4 fF less external load: 8 ps less at each point
    at_index = kitload.errors(ours(own), kit, {"rise": own, "fall": 0.008}, 0.005, "index")
    for (_, _, error), index in zip(at_index, KIT_INDEX_2 * 3):
        assert error == pytest.approx(-100 * 0.008 / kit_delay(index), rel=1e-6)


def test_unknown_comparison_and_missing_group_fail():
    _, kit = kitload.read_cell(kit_text(), "sky130_fd_sc_hd__ebufn_4", "Z")
    with pytest.raises(KitLoadError, match="unknown comparison"):
        kitload.errors(ours(0.009), kit, {"rise": 0.009, "fall": 0.008}, 0.005, "slew")
    with pytest.raises(KitLoadError, match="lacks"):
        kitload.errors({}, kit, {"rise": 0.009, "fall": 0.008}, 0.005, "load")
    with pytest.raises(KitLoadError, match="no cell_rise"):
        kitload.errors({("A", "combinational"): {}}, kit, {"rise": 0.009, "fall": 0.008}, 0.005, "load")


@pytest.mark.parametrize("order", [1, -1])
def test_median_of_absolute_errors_in_both_orders(order):
    found = [(("A", "combinational"), "cell_rise", error) for error in (-5.0, 1.0, 3.0)][::order]
    assert kitload.median(found) == 3.0

# ----------------------------------------------------------------------------
# test_merge_fingers.py
# Finger merging of the extracted residue stage
# ----------------------------------------------------------------------------

import pytest

from layout import merge_fingers as mf

HEAD = ".subckt cell a b c vss\n"
TAIL = ".ends cell\n"


def finger(name, d, g, s, b, w="2.5u", ad="1p", as_="2p", pd="3u", ps="4u", l="0.5u",
           model="sg13_lv_nmos"):
    return (f"{name} {d} {g} {s} {b} {model} ad={ad} pd={pd} as={as_} ps={ps} "
            f"w={w} l={l} pre_layout=0\n")


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_finger_times_m():
    text = HEAD + finger("X0", "a", "b", "c", "vss", ad="1p", as_="2p") \
        + finger("X1", "a", "b", "c", "vss", ad="3p", as_="6p") \
        + finger("X2", "a", "b", "c", "vss", ad="2p", as_="4p") + TAIL
    (merged,) = devices(mf.merge(text))
    p = parameters(merged)
    assert merged[:6] == ["X0", "a", "b", "c", "vss", "sg13_lv_nmos"]
    assert float(p["w"]) == pytest.approx(2.5e-6)
    assert float(p["ad"]) == pytest.approx(2e-12)
    assert float(p["as"]) == pytest.approx(4e-12)
    assert p["m"] == "3" and p["l"] == "0.5u" and "ng" not in p


def test_fingers_of_unequal_width_fail():
    text = HEAD + finger("X0", "a", "b", "c", "vss") + finger("X1", "a", "b", "c", "vss", w="3u") \
        + TAIL
    with pytest.raises(mf.NetlistError):
        mf.merge(text)


def test_a_swapped_finger_adds_its_areas_to_the_right_nets():
    text = HEAD + finger("X0", "a", "b", "c", "vss", ad="1p", as_="2p") \
        + finger("X1", "c", "b", "a", "vss", ad="10p", as_="20p") + TAIL
    (merged,) = devices(mf.merge(text))
    p = parameters(merged)
    assert float(p["ad"]) == pytest.approx(10.5e-12)
    assert float(p["as"]) == pytest.approx(6e-12)


def test_different_gates_lengths_or_bulks_stay_apart():
    text = HEAD + finger("X0", "a", "b", "c", "vss") + finger("X1", "a", "c", "c", "vss") \
        + finger("X2", "a", "b", "c", "vss", l="1u") + finger("X3", "a", "b", "c", "a") + TAIL
    assert len(devices(mf.merge(text))) == 4


def test_dummies_are_dropped_and_other_lines_kept():
    text = HEAD + finger("X0", "vss", "vss", "vss", "vss") + "Cw0 a b 1e-15\n" \
        + "Xc1 a b cap_cmim w=10u l=10u\n" + TAIL
    merged = mf.merge(text)
    assert devices(merged) == []
    assert "Cw0 a b 1e-15" in merged and "Xc1 a b cap_cmim w=10u l=10u" in merged
    assert merged.startswith(HEAD) and merged.endswith(TAIL)


def test_continuation_lines_are_read():
    text = HEAD + "X0 a b c vss sg13_lv_pmos ad=1p pd=3u\n+ as=2p ps=4u w=1u l=0.3u\n" + TAIL
    (merged,) = devices(mf.merge(text))
    assert parameters(merged)["m"] == "1"


@pytest.mark.parametrize("line", [
    "X0 a b c vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=1u\n",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=1u l=0.3u junk\n",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=abc l=0.3u\n",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=1u l=0.3u ng=2\n",
])
def test_a_missing_garbled_or_multi_finger_line_fails(line):
    with pytest.raises((mf.NetlistError, ValueError)):
        mf.merge(HEAD + line + TAIL)


def test_a_file_without_a_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(mf.NetlistError):
        mf.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])

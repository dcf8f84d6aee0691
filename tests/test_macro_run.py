import fcntl

import pytest

from measure import macro_run

GIB_KB = 2 ** 20


def meminfo(tmp_path, memory_gib, swap_gib):
    path = tmp_path / "meminfo"
    path.write_text(f"MemTotal:       {int(memory_gib * GIB_KB)} kB\nMemFree:        1000 kB\n"
                    f"SwapTotal:      {int(swap_gib * GIB_KB)} kB\n")
    return path


def test_memory_read_in_gib(tmp_path):
    memory, swap = macro_run.memory_gib(meminfo(tmp_path, 23.5, 16))
    assert memory == pytest.approx(23.5, abs=1e-3)
    assert swap == pytest.approx(16, abs=1e-3)


def test_memory_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "meminfo"
    path.write_text("MemTotal: lots\n")
    with pytest.raises(macro_run.RunError):
        macro_run.memory_gib(path)
    with pytest.raises(macro_run.RunError):
        macro_run.memory_gib(tmp_path / "absent")


def test_slots_from_memory_and_swap():
    # 23.5 GiB holds four runs of 5.7 GiB, or three with 4 GiB kept free when there is no swap
    assert macro_run.slot_count(23.5, 16) == 4
    assert macro_run.slot_count(23.5, 0) == 3
    assert macro_run.slot_count(64, 16) == 11
    assert macro_run.slot_count(4, 0) == 1


def test_second_run_takes_the_free_slot(tmp_path):
    held = open(tmp_path / "slot0", "w")
    fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
    handle, waited = macro_run.acquire(2, folder=tmp_path, wait=0, attempts=1)
    assert handle.name.endswith("slot1")
    assert waited < 1
    handle.close()
    held.close()


def test_no_free_slot_fails_after_its_attempts(tmp_path):
    held = open(tmp_path / "slot0", "w")
    fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
    with pytest.raises(macro_run.RunError):
        macro_run.acquire(1, folder=tmp_path, wait=0, attempts=3)
    held.close()
    handle, _ = macro_run.acquire(1, folder=tmp_path, wait=0, attempts=1)
    handle.close()


def test_deck_takes_header_netlist_and_extracted_tile(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("bench title\n.include $ROOT/spice/rhcam_tile.sp\n.include $ROOT/spice/rhcam_array.sp\n"
                        ".include $PDK_ROOT/sky130A/cells.spice\nx1 a b cell\n.end\n")
    text = macro_run.deck(template, "/run/header.spice", "/run/cells.spice", "/kit")
    lines = text.splitlines()
    assert lines[:3] == ["bench title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "rhcam_tile.sp" not in text
    assert f".include {macro_run.ROOT}/spice/rhcam_array.sp" in lines
    assert ".include /kit/sky130A/cells.spice" in lines


def test_deck_without_body_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title only\n")
    with pytest.raises(macro_run.RunError):
        macro_run.deck(template, "h", "n", "/kit")
    with pytest.raises(macro_run.RunError):
        macro_run.deck(tmp_path / "absent.sp", "h", "n", "/kit")


def test_figures_keep_named_values_only():
    log = ("Note: Compatibility modes selected: hs a\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "No. of Data Rows : 3235\nword0_bit0_d        =  -5.353693e-05\n"
           "vref_low            =  1.307312e+00 at=  1.012263e-06\n")
    assert macro_run.figures(log) == ["word0_bit0_d        =  -5.353693e-05",
                                      "vref_low            =  1.307312e+00 at=  1.012263e-06"]


def test_figures_fail_on_error_or_none():
    with pytest.raises(macro_run.RunError):
        macro_run.figures("p_mw = 0.95\nError: no such vector p_search\n")
    with pytest.raises(macro_run.RunError):
        macro_run.figures("Note: nothing measured\n")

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


def test_setup_slots_from_memory():
    # 23.5 GiB leaves two set-ups of 5.7 GiB beside 8 GiB of short runs
    assert macro_run.setup_count(23.5) == 2
    assert macro_run.setup_count(64) == 9
    assert macro_run.setup_count(8) == 1


class Running:
    """A stand-in for a process that ends after a given number of polls."""

    def __init__(self, polls):
        self.polls = polls

    def poll(self):
        self.polls -= 1
        return 0 if self.polls < 0 else None


def test_setup_ends_at_the_first_transient_point(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: pattern\nOperating point simulation skipped by 'uic',\n"
                   "  now using transient initial conditions.\n")
    running = Running(1000)
    macro_run.wait_for_setup(running, log, limit=60, poll=0)
    assert running.polls == 999


def test_setup_waits_while_the_deck_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: pattern\noption SCALE: Scale is set to 1e-06\nDoing analysis at TEMP = 27\n")
    running = Running(5)
    macro_run.wait_for_setup(running, log, limit=60, poll=0)
    assert running.polls < 0


def test_setup_wait_ends_at_its_limit_without_a_log(tmp_path):
    running = Running(10 ** 9)
    macro_run.wait_for_setup(running, tmp_path / "absent.log", limit=0.05, poll=0.01)
    assert running.polls > 0


def test_small_run_holds_and_frees_a_setup_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(macro_run, "SETUP_FOLDER", tmp_path / "setup")
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\ntran 1n 10n\nlet half = v(b)[0]\necho \"half = $&half\"\n.endc\n.end\n"
    log = macro_run.run_ngspice(deck, tmp_path, "divider", setups=1)
    assert "Initial Transient Solution" in log
    assert macro_run.figures(log) == ["half = 0.75"]
    handle, _ = macro_run.acquire(1, folder=tmp_path / "setup", wait=0, attempts=1)
    handle.close()

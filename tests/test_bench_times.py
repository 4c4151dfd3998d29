import pytest

from scripts import bench_times

FILTER_DECK = """fromb test
xdut vdd vdd_dig 0 clk inp inn outp outn 0 0 vdd_dig vdd_dig fromb_biquad
.control
tran 10n 33u
.endc
"""


def test_filter_time_adds_the_transients_of_filter_decks(tmp_path):
    (tmp_path / "run.sp").write_text(FILTER_DECK)
    (tmp_path / "transient.sp").write_text(FILTER_DECK.replace("fromb_biquad", "fromb_biquad_probe")
                                           .replace("tran 10n 33u", "tran 10n 10.5u"))
    (tmp_path / "block.sp").write_text("block\nxdut vdd 0 in out vbn fromb_vcmbuf\n.control\ntran 1n 6u\n.endc\n")
    assert bench_times.filter_time(tmp_path) == pytest.approx(43.5e-6)


def test_a_stop_that_is_not_a_number_fails(tmp_path):
    (tmp_path / "run.sp").write_text(FILTER_DECK.replace("tran 10n 33u", "tran 10n $&tend"))
    with pytest.raises(SystemExit):
        bench_times.filter_time(tmp_path)


def test_rst_table_replaces_only_its_section(tmp_path):
    run = tmp_path / "build/signoff/fromb/spec/f3db/typ"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(FILTER_DECK)
    document = tmp_path / "benches.rst"
    document.write_text(f"Head\n\n{bench_times.BEGIN}\nold\n{bench_times.END}\n\nTail\n")
    bench_times.main([str(tmp_path / "build/signoff/fromb/spec"), "--rst", str(document)])
    text = document.read_text()
    assert text.startswith("Head\n\n") and text.endswith("\n\nTail\n")
    assert "old" not in text and "``fromb/f3db``" in text and "     - 33.0" in text


def test_rst_needs_its_markers(tmp_path):
    run = tmp_path / "spec/f3db/typ"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(FILTER_DECK)
    document = tmp_path / "benches.rst"
    document.write_text("no markers\n")
    with pytest.raises(SystemExit):
        bench_times.main([str(tmp_path / "spec"), "--rst", str(document)])

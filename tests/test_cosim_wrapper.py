#-------------------------------------------------------------------------------
# test_cosim_wrapper.py  d_cosim wrapper: bit order and preset start
#-------------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import loop_behav  # noqa: E402
import ngrun  # noqa: E402


def test_wrapper_vectors_and_presets():
    loop_behav.build()
    deck = open(os.path.join(ROOT, "tests/cosim/wrapper_smoke.sp")).read()
    assert deck.count('"build/cosim/conrill_cosim.vvp"') == 1
    deck = deck.replace('"build/cosim/conrill_cosim.vvp"', f'"{ROOT}/build/cosim/conrill_cosim.vvp"')
    work = os.path.join(ROOT, "build", "cosim_smoke")
    figs, _, _, log = ngrun.run(deck, work, "wrapper_smoke",
                                want=("t_rel_ns", "band_at_20ns", "band_at_54ns", "fine_at_54ns",
                                      "trim_at_54ns", "r_at_74ns", "r_at_78ns"))
    assert "presets: band 21 fine 77 integ 77" in log
    assert figs["band_at_20ns"] == 16             # reset value until the commit
    assert figs["band_at_54ns"] == 21             # +band=21 on b4..b0
    assert figs["fine_at_54ns"] == 77             # +fine=77 on f7..f0 while the loop is open
    assert figs["trim_at_54ns"] == 4              # no +trim: the reset trim on t2..t0
    assert 56.0 < figs["t_rel_ns"] < 56.1         # 12th ckl rising edge after reset, + 20 ps delay
    # MASH 1-1 on 20.5 from its clear at the release edge: r = 20, 21, 21, 20, 20, 21, ...
    assert figs["r_at_74ns"] == 20 and figs["r_at_78ns"] == 21

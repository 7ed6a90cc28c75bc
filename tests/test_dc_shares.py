# ============================================================================
# test_dc_shares.py    Operating-point deck of the mismatch split
# ============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("dc_shares", ROOT / "benches/recorded/dc_shares.py")
dc_shares = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dc_shares)

DECK = """title
.subckt caetone_core ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda vssa
Cw5 vrect vssa 20f
.ends caetone_core
Vdda   vdda 0 PWL(0 0 1u {vdd})
Xcore  ibias vref pd_n go c0 c1 c2 c3 c4 tone osc vdda 0 caetone_core
.control
tran 2n 50u
.endc
.end
"""


def test_deck_holds_core_pins_and_vctl():
    deck = dc_shares.operating_deck(DECK, ["let sink = 0"], 1.09)
    assert "Vhold vctl vssa 1.09\n.ends caetone_core" in deck
    assert "Vhpd hpd 0 {vdd}" in deck and "Vhc2 hc2 0 0" in deck and "Vhc3 hc3 0 {vdd}" in deck
    assert "Vdda   vdda 0 {vdd}" in deck
    assert "tran" not in deck and "\nop\n" in deck


def test_deck_without_core_fails():
    with pytest.raises(SystemExit):
        dc_shares.operating_deck(DECK.replace("Xcore", "Xother"), [], 1.09)


def test_missing_group_fails():
    with pytest.raises(SystemExit):
        dc_shares.group_currents(".subckt caetone_amp in out\nX0 a b c d sky130_fd_pr__nfet_01v8\n.ends\n")

"""Bad generator input tests"""

import dataclasses

import pytest

from jerlin import build, cells
from jerlin.devices import DeviceError, DeviceSpec, ResistorSpec
from jerlin.kit import KitError
from jerlin.layout.array import ArraySpec
from jerlin.layout.decoder import DecoderSpec
from jerlin.layout.divider import DividerSpec
from jerlin.layout.draw import LayoutError
from jerlin.layout.mirror import MirrorSpec
from jerlin.layout.pair import PairSpec
from jerlin.layout.switched import SwitchedSpec

NMOS = DeviceSpec("sg13_lv_nmos", 1.0, 5.0)
STACKED = DeviceSpec("sg13_lv_nmos", 1.0, 5.0, stack=2)
LISTED_KIND = DeviceSpec(["sg13_lv_nmos"], 1.0, 5.0)

ARRAY = ArraySpec("array", NMOS, 2, 3, (("low", 2), ("high", 4)))
PAIR = PairSpec("pair", DeviceSpec("sg13_lv_nmos", 0.5, 1.0), 2, 2)
MIRROR = MirrorSpec("mirror", DeviceSpec("sg13_lv_nmos", 0.5, 1.0), 1, 1, 1)
SWITCHED = SwitchedSpec("switched", NMOS, segments=(("base", 3), ("t0", 1), ("t1", 2)), rows=3, pattern="aas",
                        switch_kind="sg13_hv_nmos", switch_length=7.5)
THERMOMETER = SwitchedSpec("ladder", NMOS, segments=(("base", (2.0,)), ("t1", (1.0,)), ("t2", (1.2,))), rows=3,
                           pattern="sa", switch_kind="sg13_hv_nmos", switch_length=7.5, thermometer=True)
STEERED = dataclasses.replace(THERMOMETER, steering=True, switch_kind="sg13_lv_nmos", switch_length=0.13,
                              switch_width=0.15, pattern="sas")

# Stacked sense devices with thick switches of twice their W/L, short enough for one part a segment
STACKED_SWITCHED = dataclasses.replace(SWITCHED, unit=STACKED, switch_length=1.5, switch_ratio=2.0)
DIVIDER = DividerSpec("divider", ResistorSpec(0.5, 2.0), units=6, taps=(("low", 2), ("high", 4)))
DECODER = DecoderSpec("decoder_small", 2)


def _with(spec, **changes):
    return dataclasses.replace(spec, **changes)


BAD_INPUTS = [
    # Unit kind given as a list
    ("array unit kind as a list", _with(ARRAY, unit=LISTED_KIND), DeviceError, "device kind"),
    ("pair unit kind as a list", _with(PAIR, unit=LISTED_KIND), DeviceError, "device kind"),
    ("mirror unit kind as a list", _with(MIRROR, unit=LISTED_KIND), DeviceError, "device kind"),
    ("switched unit kind as a list", _with(SWITCHED, unit=LISTED_KIND), DeviceError, "device kind"),
    ("base switch kind as a list", _with(STEERED, base_switch=DeviceSpec(["sg13_hv_nmos"], 0.3, 0.45)),
     DeviceError, "device kind"),
    ("switch kind as a list", _with(SWITCHED, switch_kind=["sg13_hv_nmos"]), LayoutError, "switch kind"),

    # Name taken from a net that the generator makes itself
    ("divider tap named as an inner node", _with(DIVIDER, taps=(("n5", 2),)), LayoutError,
     "port n5 clashes with the inner node above bar 5"),
    ("divider tap named as the first inner node", _with(DIVIDER, units=4, taps=(("n1", 2),)), LayoutError,
     "port n1 clashes with the inner node above bar 1"),
    ("segment named as a sense stack's inner net",
     _with(STACKED_SWITCHED, segments=(("base", 3), ("t0", 1), ("x_m1_1", 2))), LayoutError,
     "port x_m1_1 clashes with an inner net of stack M1"),
    ("segment named as a switch stack's inner net",
     _with(STACKED_SWITCHED, switch_length=0.75, switch_stack=2, segments=(("base", 3), ("t0", 1), ("x_ms1_1", 2))),
     LayoutError, "port x_ms1_1 clashes with an inner net of stack MS1"),
    ("segment named as a dummy stack's inner net",
     _with(STACKED_SWITCHED, segments=(("base", 3), ("t0", 1), ("x_d2_1", 2))), LayoutError,
     "port x_d2_1 clashes with an inner net of stack D2"),
    ("segment named as a dump stack's inner net",
     _with(STEERED, switch_stack=2, segments=(("base", (2.0,)), ("t1", (1.0,)), ("x_md1_1", (1.2,)))), LayoutError,
     "port x_md1_1 clashes with an inner net of stack MD1"),
    ("segment named as the base's middle net", _with(SWITCHED, segments=(("base", 3), ("t0", 1), ("m_base", 2))),
     LayoutError, "port m_base clashes with the middle net of segment base"),
    ("segment named as another's middle net", _with(SWITCHED, segments=(("base", 3), ("t0", 1), ("m_t0", 2))),
     LayoutError, "port m_t0 clashes with the middle net of segment t0"),

    # Name taken from a cell that the generator makes, or from a kit device of its netlist
    ("decoder named as its NMOS cell", DecoderSpec("decoder_nmos_w0p15_l0p13_f1", 2), LayoutError,
     "cell name decoder_nmos_w0p15_l0p13_f1 clashes with the decoder's NMOS cell"),
    ("decoder named as its PMOS cell", DecoderSpec("decoder_pmos_w0p15_l0p29_f1", 2), LayoutError,
     "cell name decoder_pmos_w0p15_l0p29_f1 clashes with the decoder's PMOS cell"),
    ("array named as a kit device", _with(ARRAY, name="sg13_lv_nmos"), LayoutError, "clashes with the kit's device"),
    ("pair named as a kit device", _with(PAIR, name="sg13_lv_pmos"), LayoutError, "clashes with the kit's device"),
    ("mirror named as a kit device", _with(MIRROR, name="sg13_hv_nmos"), LayoutError, "clashes with the kit's device"),
    ("switched named as a kit device", _with(SWITCHED, name="sg13_lv_nmos"), LayoutError,
     "clashes with the kit's device"),
    ("divider named as a kit device", _with(DIVIDER, name="rppd"), LayoutError, "clashes with the kit's device"),
    ("decoder named as a kit device", DecoderSpec("sg13_lv_pmos", 2), LayoutError, "clashes with the kit's device"),

    # Flags that are no bool
    ("thermometer as text", _with(SWITCHED, thermometer="no"), LayoutError, "thermometer must be True or False"),
    ("thermometer as a number", _with(THERMOMETER, thermometer=1), LayoutError, "thermometer must be True or False"),
    ("steering as text", _with(STEERED, steering="no"), LayoutError, "steering must be True or False"),
    ("steering as a number", _with(STEERED, steering=1), LayoutError, "steering must be True or False"),
    ("cascode as text", _with(MIRROR, cascode="no"), LayoutError, "cascode must be True or False"),
    ("cascode as a number", _with(MIRROR, cascode=1), LayoutError, "cascode must be True or False"),
    ("complement as text", _with(DECODER, complement="no"), LayoutError, "complement must be True or False"),
    ("complement as a number", _with(DECODER, complement=1), LayoutError, "complement must be True or False"),

    # Pairs given as a dict
    ("array segments as a dict", _with(ARRAY, segments={"low": 2, "high": 4}), LayoutError,
     "segments must be a tuple or list .* not a dict"),
    ("switched segments as a dict", _with(SWITCHED, segments={"base": 3, "t0": 1, "t1": 2}), LayoutError,
     "segments must be a tuple or list .* not a dict"),
    ("divider taps as a dict", _with(DIVIDER, taps={"low": 2, "high": 4}), LayoutError,
     "taps must be a tuple or list .* not a dict"),

    # Counts that are no whole number
    ("divider tap at 2.0 units", _with(DIVIDER, taps=(("low", 2.0),)), LayoutError, "tap low .* whole number"),
    ("divider of 6.0 units", _with(DIVIDER, units=6.0), LayoutError, "whole number"),
    ("array segment of 2.0 units", _with(ARRAY, segments=(("low", 2.0), ("high", 4))), LayoutError, "whole number"),
    ("array of 2.0 rows", _with(ARRAY, rows=2.0), LayoutError, "whole number"),
    ("pair of 2.0 units", _with(PAIR, units=2.0), LayoutError, "whole number"),
    ("mirror output of 1.0 units", _with(MIRROR, output_units=1.0), LayoutError, "whole number"),
    ("switched segment of 1.0 units", _with(SWITCHED, segments=(("base", 3), ("t0", 1.0), ("t1", 2))), LayoutError,
     "whole number"),
    ("switch stack of 1.0", _with(SWITCHED, switch_stack=1.0), DeviceError, "stack must be a whole number"),
]


@pytest.mark.parametrize("case, spec, error, words", BAD_INPUTS, ids=[case[0] for case in BAD_INPUTS])
def test_bad_input_is_refused_and_nothing_written(refused_unbuilt, case, spec, error, words):
    refused_unbuilt(spec, error, words)


# Names just clear of the generated ones
EDGE_INPUTS = [
    ("divider tap named after its own count", _with(DIVIDER, taps=(("n2", 2),))),
    ("divider tap named after the top", _with(DIVIDER, taps=(("n6", 2),))),
    ("segment named as an inner net of no stack", _with(SWITCHED, segments=(("base", 3), ("t0", 1), ("x_m1_1", 2)))),
    ("segment named past a stack's inner nets",
     _with(STACKED_SWITCHED, segments=(("base", 3), ("t0", 1), ("x_m1_2", 2)))),
    ("segment named as a middle net of no segment", _with(SWITCHED, segments=(("base", 3), ("t0", 1), ("m_t2", 2)))),
    ("decoder named as a cell of another prefix", DecoderSpec("nmos_w0p15_l0p13_f1", 2)),
    ("array named after a kit device", _with(ARRAY, name="sg13_lv_nmos_array")),
]


@pytest.mark.parametrize("case, spec", EDGE_INPUTS, ids=[case[0] for case in EDGE_INPUTS])
def test_edge_input_is_accepted(case, spec):
    assert spec.check() is spec


KIT_SPECS = [ARRAY, PAIR, MIRROR, SWITCHED, DIVIDER, DECODER]


@pytest.mark.parametrize("spec", KIT_SPECS, ids=[type(spec).__name__ for spec in KIT_SPECS])
def test_other_kit_is_refused_by_the_check_and_nothing_written(tmp_path, monkeypatch, spec):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        spec.check("nokit")

    # Build it for that kit through the command line and find no file
    print(f"inputs: building {spec.name} for the kit nokit", flush=True)
    monkeypatch.setattr(cells, "reference", lambda: {"bad": spec})
    status = build.main(["bad", "--kit", "nokit", "--out", str(tmp_path / "out"), "--cache", str(tmp_path / "cache")])
    assert status == 1
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").glob("*.gds"))


@pytest.mark.parametrize("spec", KIT_SPECS, ids=[type(spec).__name__ for spec in KIT_SPECS])
def test_missing_kit_is_refused_by_the_check(tmp_path, monkeypatch, spec):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(KitError, match="not installed"):
        spec.check()

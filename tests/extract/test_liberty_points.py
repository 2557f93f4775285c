"""Written tables against fresh runs between their grid points"""

import pytest
from conftest import ROOT, in_fresh_process

from odpad_ivwatch.liberty.model import cell_named, pin_named
from odpad_ivwatch.liberty.parse import read_library
from odpad_ivwatch.liberty.table import interpolate

COMMITTED = ROOT / "liberty" / "sg13g2_io_typ.lib"


def liberty_session(folder, cell_name):
    """A session of one cell's Liberty deck at typ, with the settings, the cell and the corner."""
    from odpad_ivwatch.extract import characterise
    from odpad_ivwatch.kit import kits, netlist
    from odpad_ivwatch.spice.session import Session

    kit = kits.load_kit("ihp-sg13g2")
    settings = characterise.library_settings(kit)
    cell = next(entry for entry in settings["cells"] if entry["name"] == cell_name)
    corner = characterise.kit_corners(kit, settings)["typ"]
    path, _ = netlist.prepare(cell_name, ROOT / "netlist.toml", folder, kit)
    models = "\n".join(f'.lib "{kits.expand(library)}" {section}' for library, section in kits.library_lines(kit, corner))
    session = Session(folder / "run", cell_name)
    session.load_osdi([expanded for _, expanded in kits.osdi_files(kit)])
    session.load(characterise.render(cell, settings, corner, str(path), models))
    return session, settings, cell, corner


def fresh_point(folder, cell_name, arc_name, transition_ns, load_pf):
    """Both edges of one point off the grid, by the characterisation's own method, at typ."""
    from odpad_ivwatch.extract import characterise

    session, settings, cell, corner = liberty_session(folder, cell_name)
    arc = next(entry for entry in characterise.cell_arcs(cell, settings) if entry["name"] == arc_name)
    found, _, _ = characterise.run_point(session, cell, settings, corner, arc, transition_ns, load_pf, "between")
    return {direction: (entry["delay_s"], entry["slew_s"]) for direction, entry in found.items()}


fresh_point.__test__ = False


def test_enable_fall_slew_between_points(tmp_path):
    print("sg13g2_IOPadTriOut30mA at typ, c2p_en to pad, between the grid points at 0.4857 ns and 2.125 pF")
    timing = next(timing for timing in pin_named(cell_named(read_library(COMMITTED), "sg13g2_IOPadTriOut30mA"),
                                                 "pad").timings if timing.timing_type == "three_state_enable")
    found = in_fresh_process(fresh_point, tmp_path, "sg13g2_IOPadTriOut30mA", "c2p_en_to_pad", 0.4857, 2.125)
    for direction, (delay_name, slew_name) in (("rise", ("cell_rise", "rise_transition")),
                                               ("fall", ("cell_fall", "fall_transition"))):
        for name, value in ((delay_name, found[direction][0]), (slew_name, found[direction][1])):
            table = interpolate(timing.tables[name], 0.4857, 2.125)
            print(f"  {name}: table {table * 1e3:.1f} ps, fresh run {value * 1e12:.1f} ps")
            assert table * 1e-9 == pytest.approx(value, rel=0.05, abs=2e-12)


def pad_capacitances(folder, cell_name):
    """A three-state pad's capacitance by the characterisation, and by a small ramp around Vc/2 with the
    driver off, a second measurement of another swing."""
    import numpy as np

    from odpad_ivwatch.extract import characterise

    session, settings, cell, corner = liberty_session(folder, cell_name)
    written = characterise.capacitance(session, cell, settings, corner, "pad", "written")["mean"]

    # ramp 0.33 V around Vc/2 in 20 ns with c2p and c2p_en at 0 V
    middle = corner.vcc_mv / 2000
    start, ramp = 2e-9, 20e-9
    plan = {"sources": {"c2p": [(0, 0.0)], "c2p_en": [(0, 0.0)]}, "switch": [(0, 1.0)],
            "pad_source": [(0, middle - 0.165), (start, middle - 0.165), (start + ramp, middle + 0.165)],
            "loads": {"pad": 1e-18}}
    if cell["kind"] == "inout":
        plan["loads"]["p2c"] = 1e-18
    characterise.apply_plan(session, plan, settings)
    vectors = session.run_analysis("tran 1e-10 2.4e-8 0 1e-10", "small ramp", ["time", "vpadsource#branch"])
    inside = (vectors["time"] > start + 0.2 * ramp) & (vectors["time"] < start + 0.8 * ramp)
    current = -float(np.mean(vectors["vpadsource#branch"][inside]))
    return written, current / (0.33 / ramp)


pad_capacitances.__test__ = False


@pytest.mark.parametrize("cell", ["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"])
def test_three_state_pad_capacitance_against_a_small_ramp(tmp_path, cell):
    print(f"{cell} at typ: the written pad capacitance against a 0.33 V ramp around Vc/2, driver off")
    written, small = in_fresh_process(pad_capacitances, tmp_path, cell)
    print(f"  charge over the whole swing {written * 1e15:.1f} fF, around Vc/2 {small * 1e15:.1f} fF")
    assert written == pytest.approx(small, rel=0.10)

# SPDX-License-Identifier: Apache-2.0
"""licon.15 on the drawn core: npc encloses every poly contact by 0.1 um.

Neither DRC deck that signoff runs on cco checks this rule on the drawn npc:
the kit's KLayout deck has it only inside areaid:core (as licon.6), and Magic
ignores npc on reading a layout. This test stands in for it on
build/layout/cco.gds, which `make test` draws first.
"""
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "cco.gds")

POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
ENCLOSURE_NM = 100   # licon.15


def poly_contact_faults(layout, cell):
    """Number of poly contacts, and the faults where npc encloses one by less
    than 0.1 um or not at all."""
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    npc = region(NPC)
    contacts = region(LICON) & region(POLY)
    short = npc.enclosing_check(contacts, ENCLOSURE_NM, False, db.Metrics.Euclidian)
    outside = contacts - npc
    return contacts.count(), short.count() + outside.count()


def one_contact(npc_half_um):
    """A poly pad with one 0.17 um contact and a square of npc round it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, half in ((POLY, 0.165), (LICON, 0.085), (NPC, npc_half_um)):
        if half:
            h = int(round(half * 1000))
            cell.shapes(layout.layer(*layer)).insert(db.Box(-h, -h, h, h))
    return layout, cell


def test_check_finds_short_and_missing_npc():
    assert poly_contact_faults(*one_contact(0.185)) == (1, 0)
    assert poly_contact_faults(*one_contact(0.18))[1] > 0
    assert poly_contact_faults(*one_contact(None))[1] > 0


def test_core_meets_licon_15():
    assert os.path.isfile(GDS), "draw the core first: make layout"
    layout = db.Layout()
    layout.read(GDS)
    contacts, faults = poly_contact_faults(layout, layout.top_cell())
    assert contacts > 0
    assert faults == 0

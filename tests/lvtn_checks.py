"""The lvtn rules that every lvt generator's cells must meet, shared by the generator tests."""
import klayout.db as db

from liclayout.layout import tech


def region(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(tech.layer_index(cell.layout, layer)))


def rule(name):
    return tech.to_dbu(tech.RULES[name])


def check_lvtn(cell, polarity, gates, strips):
    """lvtn over every diffusion strip and gate, clear of the tap, inside the n-well of a pfet."""
    lvtn = region(cell, "lvtn").merged()
    assert lvtn.count() == strips
    assert (region(cell, "diff") - lvtn).is_empty()
    assert (gates - lvtn).is_empty()
    assert lvtn.enclosing_check(gates, rule("lvtn.4b")).is_empty()
    assert lvtn.width_check(rule("lvtn.1a")).is_empty()
    assert lvtn.space_check(rule("lvtn.2")).is_empty()
    assert lvtn.area() * tech.DBU ** 2 >= tech.RULES["lvtn.13"]
    assert (lvtn & region(cell, "tap")).is_empty()
    well = region(cell, "nwell")
    if polarity == "pfet":
        assert (lvtn.sized(rule("lvtn.10")) - well).is_empty()
    else:
        assert well.is_empty()
    return lvtn

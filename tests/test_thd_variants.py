import re

import pytest

from sieve import thd_variants


def body(text, name):
    return thd_variants.block(text, name).group(0)


def test_each_variant_changes_only_its_own_part():
    plain = thd_variants.levels({})
    otas = thd_variants.levels(thd_variants.VARIANTS["linear_otas"])
    assert re.search(r"(?m)^xota .* ota_linear$", body(otas, "integrator1"))
    assert re.search(r"(?m)^xota .* ota_linear_wired$", body(otas, "integrator2"))
    assert body(otas, "prefilter") == body(plain, "prefilter")

    switches = thd_variants.levels(thd_variants.VARIANTS["fixed_switches"])
    for cell in ("integrator1_network", "integrator2_network"):
        assert " switch_boot\n" not in body(switches, cell) and " switch_fixed\n" in body(switches, cell)
    assert body(switches, "next_stage") == body(plain, "next_stage")

    plates = thd_variants.levels(thd_variants.VARIANTS["ideal_plates"])
    assert len(re.findall(r"(?m)^b(ground|transfer)_[np] ", body(plates, "integrator1_network"))) == 4

    buffered = thd_variants.levels(thd_variants.VARIANTS["buffered_prefilter"])
    channel = body(buffered, "channel")
    assert "xprefilter inp inn upf unf " in channel and "rcopyp copyp up 100" in channel


def test_the_linear_ota_keeps_the_port_loads_of_the_wired_one():
    text = thd_variants.levels(thd_variants.VARIANTS["linear_otas"])
    wired = body(text, "ota_linear_wired")
    assert "cw_ota_out outp outn 461f" in wired and "cw_ota_tail" not in wired


def test_a_netlist_without_the_part_fails():
    with pytest.raises(thd_variants.VariantError):
        thd_variants.edited(".subckt integrator1_network a b\n.ends integrator1_network\n", "integrator1_network",
                            thd_variants.ideal_plates)

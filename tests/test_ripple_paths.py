import pytest

from sieve import ripple_paths

CHANNEL = """* top
.subckt channel inp inn outp outn clk sample ibias vdd vss
xbias ibias ibm ibf1 ibf2 vcm vcmi vdd vss bias_tree
xprefilter inp inn up un vcm ibm vdd vss prefilter
xint1 up un outp outn v1p v1n p1 vcm vcmi ibf1 vdd vss integrator1
xint2 v1p v1n outp outn p1 vcm vcmi ibf2 vdd vss integrator2
.ends channel
"""


def test_the_prefilter_alone_takes_the_quiet_vcm():
    text = ripple_paths.channel_copy(CHANNEL, ripple_paths.VARIANTS["prefilter_vcm"])
    assert ".subckt channel_paths inp inn outp outn clk sample ibias vdd vss vdd_clean" in text
    assert "xprefilter inp inn up un vcm_quiet ibm vdd vss prefilter" in text
    assert "xint1 up un outp outn v1p v1n p1 vcm vcmi ibf1 vdd vss integrator1" in text
    assert "bvcm_quiet vcm_quiet vss v = v(vcm) - 0.5 * (v(vdd) - v(vdd_clean))" in text
    assert text.rstrip().endswith(".ends channel_paths")


def test_the_biquad_takes_the_quiet_vcmi():
    text = ripple_paths.channel_copy(CHANNEL, ripple_paths.VARIANTS["biquad_vcmi"])
    assert "p1 vcm vcmi_quiet ibf1" in text and "p1 vcm vcmi_quiet ibf2" in text
    assert "xprefilter inp inn up un vcm ibm" in text
    assert "0.15 * (v(vdd) - v(vdd_clean))" in text


def test_the_plain_copy_adds_no_source_and_the_probe_one_alone():
    assert "_quiet" not in ripple_paths.channel_copy(CHANNEL, ripple_paths.VARIANTS["plain"])
    text = ripple_paths.channel_copy(CHANNEL, ripple_paths.VARIANTS["plain_probe"])
    assert text.count("vcm_quiet") == 2 and "bvcm_quiet vcm_quiet vss" in text


BLOCK = """.subckt integrator1 inp inn outp outn vcm ibias vdd vss
xnetwork inp inn outp outn sump sumn vcm vdd vss integrator1_network
xota sump sumn outp outn ibias vdd vss ota_folded
.ends integrator1
"""


def test_a_block_copy_moves_one_instance_to_the_clean_supply():
    text = ripple_paths.block_copy(BLOCK, "integrator1", {"xota": {"vdd": "vdd_clean"}})
    assert text.startswith(".subckt integrator1_paths inp inn outp outn vcm ibias vdd vss vdd_clean\n")
    assert "xota sump sumn outp outn ibias vdd_clean vss ota_folded" in text
    assert "xnetwork inp inn outp outn sump sumn vcm vdd vss integrator1_network" in text
    assert text.rstrip().endswith(".ends integrator1_paths")
    channel = ripple_paths.channel_copy(CHANNEL, {"blocks": {("integrator1", "integrator1"): {}}})
    assert "xint1 up un outp outn v1p v1n p1 vcm vcmi ibf1 vdd vss vdd_clean integrator1_paths" in channel


def test_a_missing_instance_or_net_fails():
    with pytest.raises(ripple_paths.PathError):
        ripple_paths.channel_copy(CHANNEL.replace("xprefilter", "xfilter"), ripple_paths.VARIANTS["prefilter_vcm"])
    with pytest.raises(ripple_paths.PathError):
        ripple_paths.channel_copy(CHANNEL.replace(" vcm ibm", " vref ibm"), ripple_paths.VARIANTS["prefilter_vcm"])


def test_the_sample_header_switches_mismatch_on():
    header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = ripple_paths.sample_header(header, 10)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=10 " in text and "MC_PR_SWITCH=0" in text
    with pytest.raises(ripple_paths.PathError):
        ripple_paths.sample_header(".temp 27\n", 10)

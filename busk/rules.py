"""Layout rules shared by placement, routing and drawing."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    value: int
    meaning: str


# The kit's rules that the generator applies, in nm, named as in the
# SkyWater SKY130 periphery rules
RULES = {
    rule.name: rule
    for rule in (
        Rule("difftap.3", 270, "diffusion to diffusion spacing"),
        Rule("poly.1a", 150, "poly width, and so the gate length"),
        Rule("poly.2", 210, "poly spacing"),
        Rule("poly.7", 250, "diffusion extension past the gate"),
        Rule("poly.8", 130, "poly extension past the diffusion"),
        Rule("licon.1", 170, "licon size"),
        Rule("licon.2", 170, "licon spacing"),
        Rule("licon.5a", 40, "diffusion enclosure of licon"),
        Rule("licon.7", 120, "tap enclosure of licon"),
        Rule("licon.8", 50, "poly enclosure of licon"),
        Rule("licon.8a", 80, "poly enclosure of licon on one of two adjacent sides"),
        Rule("licon.14", 190, "poly licon to diffusion spacing"),
        Rule("licon.9", 235, "poly licon to pfet diffusion spacing, with its psdm (psdm.5a)"),
        Rule("licon.15", 100, "npc enclosure of poly licon"),
        Rule("npc.2", 270, "npc spacing, merged when closer"),
        Rule("licon.4", 90, "diffusion licon to npc spacing"),
        Rule("li.1", 170, "li1 width"),
        Rule("li.3", 170, "li1 spacing"),
        Rule("li.5", 80, "li1 enclosure of licon on one of two adjacent sides"),
        Rule("ct.1", 170, "mcon size"),
        Rule("ct.2", 190, "mcon spacing"),
        Rule("m1.1", 140, "met1 width"),
        Rule("m1.2", 140, "met1 spacing"),
        Rule("m1.4", 30, "met1 enclosure of mcon"),
        Rule("m1.5", 60, "met1 enclosure of mcon on one of two adjacent sides"),
        Rule("via.1a", 150, "via size"),
        Rule("via.4a", 55, "met1 enclosure of via"),
        Rule("via.5a", 85, "met1 enclosure of via on one of two adjacent sides"),
        Rule("m2.1", 140, "met2 width"),
        Rule("m2.2", 140, "met2 spacing"),
        Rule("m2.4", 55, "met2 enclosure of via"),
        Rule("m2.5", 85, "met2 enclosure of via on one of two adjacent sides"),
        Rule("nsd.5a", 125, "implant enclosure of diffusion"),
        Rule("psd.2", 380, "psdm spacing, merged when closer"),
    )
}


def rule(name: str) -> int:
    return RULES[name].value


# Cuts and their landings
LICON_HALF = rule("licon.1") // 2
LICON_PITCH = rule("licon.1") + rule("licon.2")
LICON_ENCLOSURE = rule("li.5")
MCON_HALF = rule("ct.1") // 2
MCON_PITCH = rule("ct.1") + rule("ct.2")
MCON_PAD = (MCON_HALF + rule("m1.5"), MCON_HALF + rule("m1.4"))
VIA_HALF = rule("via.1a") // 2
VIA_PAD = (VIA_HALF + rule("via.5a"), VIA_HALF + rule("via.4a"))
MET2_PAD = (VIA_HALF + rule("m2.4"), VIA_HALF + rule("m2.5"))

# Wires
LI_WIDTH = rule("li.1")
LI_HALF = LI_WIDTH // 2
LI_SPACE = rule("li.3")
MET1_SPACE = rule("m1.2")
WIRE_HALF = rule("m1.1") // 2
SPINE_HALF = rule("m2.1") // 2
MET2_SPACE = rule("m2.2")

# Poly and gate contacts
POLY_HALF = rule("poly.1a") // 2
POLY_SPACE = rule("poly.2")
POLY_ENDCAP = rule("poly.8")
POLY_PAD = (LICON_HALF + rule("licon.8"), LICON_HALF + rule("licon.8a"))
NPC_ENCLOSURE = rule("licon.15")
NPC_SPACE = rule("npc.2")
LICON_NPC_SPACE = rule("licon.4")

# A gate contact stands licon.14 from an nfet's diffusion, and licon.9 from
# a pfet's, whose psdm must stay clear of it
PAD_LICON_LOW = LICON_HALF + rule("licon.14")
PAD_LICON_HIGH = LICON_HALF + rule("licon.9")

# The two gate contacts of a split column stand one poly spacing apart
SPLIT_PAD_SPACE = 2 * POLY_PAD[1] + POLY_SPACE

# Diffusion
CONTACT_HALF = LICON_HALF + rule("licon.5a")
DIFF_SPACE = rule("difftap.3")
OVERHANG = POLY_HALF + rule("poly.7")
NEAR_DIFF = OVERHANG
IMPLANT_ENCLOSURE = rule("nsd.5a")
TAP_LICON_INSET = rule("licon.7")
PSDM_SPACE = rule("psd.2")

# Place licons 110 nm inside a contact's diffusion edge on the rail side
# and at least 60 nm inside the other, which also clears licon.5a
CONTACT_LICON_INSET = (110, 60)

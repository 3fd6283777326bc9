"""Writes design/kaudra_cdac4.spice and design/kaudra_cdac5.spice (run from anywhere)."""
import os
# writes design/kaudra_cdac4.spice and design/kaudra_cdac5.spice
def fet(name, d, g, s, b, typ, w, l=0.15):
    a = round(w * 0.29, 4); p = round(2 * (w + 0.29), 4)
    return "%s %s %s %s %s sky130_fd_pr__%s_01v8 w=%g l=%g\n+ ad=%g as=%g pd=%g ps=%g\n" % (name, d, g, s, b, typ, w, l, a, a, p, p)
def inv(name, o, i, wn=0.42, l=0.15, wp=None):
    wp = wp or 2 * wn
    return fet("XM%sp" % name, o, i, "vdda", "vdda", "pfet", wp, l) + fet("XM%sn" % name, o, i, "vss", "vss", "nfet", wn, l)

def side(pfx):
    s = """* %(p)s_side: the reference switches of one group on one side, with their
* drive. e = 1 puts the bottom plates bp on vrefp, e = 0 on vrefn; both
* switches are off while refen is low. Break-before-make between the two
* references comes from the NAND/NOR pair (refen gates both).
.subckt %(p)s_side bp e refen refenb vrefp vrefn vdda vss wp=1 wn=0.5
* gp = NAND(refen, e): low -> PMOS to vrefp on
""" % {'p': pfx}
    s += fet("XMa1", "gp", "refen", "vdda", "vdda", "pfet", 0.42)
    s += fet("XMa2", "gp", "e", "vdda", "vdda", "pfet", 0.42)
    s += fet("XMa3", "gp", "refen", "na", "vss", "nfet", 0.42)
    s += fet("XMa4", "na", "e", "vss", "vss", "nfet", 0.42)
    s += "* gn = NOR(refenb, e): high -> NMOS to vrefn on\n"
    s += fet("XMb1", "nb", "refenb", "vdda", "vdda", "pfet", 0.84)
    s += fet("XMb2", "gn", "e", "nb", "vdda", "pfet", 0.84)
    s += fet("XMb3", "gn", "refenb", "vss", "vss", "nfet", 0.42)
    s += fet("XMb4", "gn", "e", "vss", "vss", "nfet", 0.42)
    s += "* the switches (sizes from the parent: settling of the group's capacitance)\n"
    s += "XMp bp gp vrefp vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15\n+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}\n"
    s += "XMn bp gn vrefn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15\n+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}\n"
    s += ".ends %s_side\n\n" % pfx
    return s

def timing(pfx):
    s = """* sampd = samp delayed (~0.4 ns at tt, ~0.7 ns at ss_cold): two inverters
* at L = 0.5, the second wider (it drives the two boosters' clk inputs)
"""
    s += inv("d1", "s1", "samp", 0.42, 0.5)
    s += inv("d2", "sampd", "s1", 0.84, 0.5)
    s += """* refen = NOR(samp, tp, sampdd), sampdd = sampd delayed again by four
* inverters at L = 1 (~1.2 ns at tt): the references join only after the
* boosted switches have opened. At L = 0.5 (~0.6 ns) they joined while the
* stage-2 bus switches were still half on and pulled the residue amplifier's
* outputs to VREFN (adc_dc, tt). They leave at once (one gate delay) when samp or tp rises, well
* before the boosters can close the switches again (sampd + booster delay)
"""
    s += inv("e1", "t1", "sampd", 0.42, 1.0)
    s += inv("e2", "t2", "t1", 0.42, 1.0)
    s += inv("e5", "t3", "t2", 0.42, 1.0)
    s += inv("e6", "sampdd", "t3", 0.42, 1.0)
    s += fet("XMr1", "r1", "samp", "vdda", "vdda", "pfet", 1.26)
    s += fet("XMr2", "r2", "tp", "r1", "vdda", "pfet", 1.26)
    s += fet("XMr3", "refen", "sampdd", "r2", "vdda", "pfet", 1.26)
    s += fet("XMr4", "refen", "samp", "vss", "vss", "nfet", 0.42)
    s += fet("XMr5", "refen", "tp", "vss", "vss", "nfet", 0.42)
    s += fet("XMr6", "refen", "sampdd", "vss", "vss", "nfet", 0.42)
    s += inv("e3", "refenb", "refen", 1.0, 0.15)
    s += "* a second copy of refen, buffered, for the side cells\n"
    s += inv("e4", "refenx", "refenb", 1.0, 0.15)
    s += offdrive("offd", "sampd", "f")
    return s


def offdrive(out, clk, tag):
    """out = NOR(clk, clk delayed by four inverters at L = 0.5): falls one gate
    after clk rises, rises ~0.6 ns (tt) after clk falls."""
    s = """* %(o)s = NOR(%(c)s, %(c)s delayed ~0.6 ns): high while the switches that %(c)s
* clocks are off; it ties their p-well to VSS. It falls one gate after %(c)s
* rises, while the booster is still lifting the gate line, and rises ~0.6 ns
* after %(c)s falls, when the booster has pulled the gate line most of the
* way down (adc_dc, tt: line at 0.84 V, well pull-down half on), so the well's
* two switches overlap only briefly, after the top plates have opened, and
* the well is on VSS before the references join (~1.2 ns).
""" % {'o': out, 'c': clk}
    s += inv(tag + "1", tag + "d1", clk, 0.42, 0.5)
    s += inv(tag + "2", tag + "d2", tag + "d1", 0.42, 0.5)
    s += inv(tag + "3", tag + "d3", tag + "d2", 0.42, 0.5)
    s += inv(tag + "4", tag + "d4", tag + "d3", 0.42, 0.5)
    s += fet("XM%sn1" % tag, tag + "n", clk, "vdda", "vdda", "pfet", 0.84)
    s += fet("XM%sn2" % tag, out, tag + "d4", tag + "n", "vdda", "pfet", 0.84)
    s += fet("XM%sn3" % tag, out, clk, "vss", "vss", "nfet", 0.42)
    s += fet("XM%sn4" % tag, out, tag + "d4", "vss", "vss", "nfet", 0.42)
    return s


def wellsw(well, boost, level, off):
    """The two switches of a switched p-well (isolated p-well in deep n-well)."""
    s = "* well %s: minimum switches (0.42 um), they charge only the well's junctions\n" % well
    s += fet("XMw%son" % well, well, boost, level, well, "nfet", 0.42)
    s += fet("XMw%soff" % well, well, off, "vss", "vss", "nfet", 0.42)
    return s


def array(P, groups, unit, pside, nside, dummy):
    """The unit capacitors, input (bus) switch and reference switches of each
    group, P side then N side. groups: (name, units, input width, PMOS width,
    NMOS width); unit: the MIM unit's side in um; pside/nside: (top plate,
    input); dummy: what the dummy group's P and N sides are set by."""
    s = """* Switched p-wells (design review R2): the input switches of each side sit
* in one isolated p-well (deep n-well), tied through a small switch to the
* passed level while they are on, so their threshold does not move with it
* (with the well on VSS, body effect made Ron 24% less flat over 0.3 to 1.5 V
* at ss_cold; with the switched well, 1.4%: switch_ron), and tied to VSS while
* they are off, so no junction of theirs can be forward-biased when the
* bottom plates move to the references.
"""
    s += wellsw("bwp", "bstp", pside[1], "offd")
    s += wellsw("bwn", "bstn", nside[1], "offd")
    for g, n, wi, wp, wn in groups:
        s += "* group %s: %d unit%s a side\n" % (g if g != 'x' else 'dummy', n, 's' if n > 1 else '')
        for sd, (top, inn), bst in (('p', pside, 'bstp'), ('n', nside, 'bstn')):
            bp = 'b%s%s' % (g, sd)
            for k in range(n):
                s += "XC%s%s%d %s %s sky130_fd_pr__cap_mim_m3_1 w=%d l=%d\n" % (g, sd, k, top, bp, unit, unit)
            s += fet("XMi%s%s" % (g, sd), bp, bst, inn, "bw" + sd, "nfet", wi)
            if g == 'x':
                e = dummy[0] if sd == 'p' else dummy[1]
            else:
                e = 'd%s' % g if sd == 'p' else 'd%sb' % g
            s += "Xs%s%s %s %s refenx refenb vrefp vrefn vdda vss %s_side wp=%g wn=%g\n" % (g, sd, bp, e, P, wp, wn)
    return s

def cdac4():
    P = 'kaudra_cdac4'
    s = """* kaudra_cdac4: stage-1 4-bit differential binary-weighted CDAC with
* bottom-plate sampling.
*
* Ports: xp xn       top plates (comparator 1 and the RA read them)
*        inp inn     the input, VINP / VINN (behind the source's 50 ohm)
*        bstp bstn   boosted gates of the input switches (kaudra_bootstrap,
*                    in = VINP / VINN, clk = sampd)
*        vrefp vrefn references 1.5 V / 0.3 V (behind 100 ohm each)
*        vcm bstcm   top-plate level and its boosted gate (booster in = VCM,
*                    clk = tp)
*        samp tp     tracking (high from c7 falling to c2 rising), from the logic
*        d3..d0      trial / result bits; shift: the half-LSB1 dummy
*        sampd       OUTPUT: samp delayed (~0.65 ns at ss_cold); clocks the input boosters,
*                    so the bottom plates open a fixed delay after the top
*                    plates (tp and samp fall on the same edge)
*        vdda vss
*
* Array, per side: groups of 8, 4, 2, 1 units and one dummy unit, unit =
* cap_mim_m3_1 4 x 4 um (34.4 fF nominal; 16 units = 550 fF a side). Each
* unit is its own instance (its own mismatch draw, as drawn). The MIM's c0
* (capm, the top plate) is on xp / xn, c1 (met3) on the driven bottom node.
* The dummy samples the input like the others (full scale 2.4 V); then
* shift = 0 puts its P bottom on vrefn and N bottom on vrefp, shift = 1 both
* on vrefp (+75 mV differential).
* Polarity: d = 1 puts the P-side group on vrefp and the N-side group on
* vrefn. (XP - XN) = T(D1) - (VINP - VINN), T = 1.2 V * sum(+-C_k)/16.
*
* Switch sizes, all L = 0.15:
*  - input NMOS, width in proportion to the group (4, 2, 1, 0.5, 0.5 um;
*    8 um a side, the load the booster is sized for): one time constant
*    Ron*C ~ 65 ps for every group at tt (MSB: 220..245 ohm, switch_ron), so the groups track a fast input
*    alike; tracking (31 ns) is set by 50 ohm + switches + top-plate switch.
*  - top-plate NMOS to vcm, 2 um: Ron 430..480 ohm at tt (switch_ron); small
*    for little channel charge at the sampling instant (it cancels between
*    the sides to first order; what is left is common mode).
*  - references: PMOS to vrefp (gate low = 0 V, so Vsg = 1.5 V even at
*    ss_cold) 4, 2, 1, 0.5, 0.5 um; NMOS to vrefn 1.5, 0.75, 0.42 um...
*    Group time constant (Ron*C) <= ~0.3 ns at ss_cold: a trial settles in
*    well under 4.75 ns together with the 100 ohm reference impedance.
*    No transmission gates: a PMOS alone passes 1.5 V, an NMOS alone 0.3 V.
*
""" 
    s += side(P)
    s += ".subckt %s xp xn inp inn bstp bstn vrefp vrefn vcm bstcm samp tp d3 d2 d1 d0 shift\n+ sampd vdda vss\n" % P
    s += timing(P)
    s += "* bit complements for the N side\n"
    for b in '3210':
        s += inv("b%s" % b, "d%sb" % b, "d%s" % b, 0.42)
    groups = [('3', 8, 4.0, 4.0, 1.5), ('2', 4, 2.0, 2.0, 0.75), ('1', 2, 1.0, 1.0, 0.42),
              ('0', 1, 0.5, 0.5, 0.42), ('x', 1, 0.5, 0.5, 0.42)]
    s += array(P, groups, 4, ('xp', 'inp'), ('xn', 'inn'), ('shift', 'vdda'))
    s += """* top plates to vcm. Their well stays on VSS: in a switched well (as the
* input switches have) it ran, and the floating top plates with it, up to
* 10 V during tracking (adc_dc, tt), already at 1.9 V at the operating point
* with its pull-down on; the cause is not found yet.
"""
    s += fet("XMtp", "xp", "bstcm", "vcm", "vss", "nfet", 2.0)
    s += fet("XMtn", "xn", "bstcm", "vcm", "vss", "nfet", 2.0)
    s += ".ends %s\n" % P
    return s


def cdac5():
    P = 'kaudra_cdac5'
    s = """* kaudra_cdac5: stage-2 5-bit differential binary-weighted CDAC; bottom-plate
* sampling of the residue amplifier's output.
*
* Ports: x2p x2n     top plates (comparator 2 reads them)
*        op on       RA outputs (the bus)
*        bstp bstn   boosted gates of the bus switches (kaudra_bootstrap,
*                    in = OP / ON, clk = sampd)
*        vrefp vrefn references 1.5 V / 0.3 V (behind 100 ohm each)
*        vr bstr     top-plate level VR (RA output level, 0.9..1.2 V) and its
*                    boosted gate (booster in = VR, clk = tp)
*        samp tp     samp2 (c5 rising .. c7 rising), tp2 (top plates at VR)
*        d4..d0      trial / result bits
*        sampd       OUTPUT: samp delayed (~0.65 ns at ss_cold); clocks the bus boosters, so
*                    the bottom plates leave the bus a fixed delay after the
*                    top plates open
*        vdda vss
*
* Array, per side: 16, 8, 4, 2, 1 units and a fixed dummy unit; unit =
* cap_mim_m3_1 2 x 2 um (9.2 fF nominal; 32 units = 294 fF a side), each
* its own instance; c0 (capm) on the top plate, c1 (met3) on the bottom
* node. The dummy samples the bus like the others, then sits with P on
* vrefn, N on vrefp. d = 1 puts the P-side group on vrefp.
*
* The bottom plates are the RA's load CL. Non-MIM share a side (junctions
* from the sizes below, nominal): bus switches' sources ~3.5 fF, reference
* switches' drains ~6 fF, plus the bus switches' gate overlap and channel
* (~4 fF while on, half of it on the op side): ~12 fF, ~4% of CL (an
* estimate from the junction areas, not yet measured); the op-side drains of the bus switches add
* ~3 fF to the RA's own node.
*
* Switch sizes, L = 0.15:
*  - bus NMOS, width ~ group (2, 1, 0.5, 0.42, 0.42, 0.42 um): Ron*C ~ 60 ps
*    for the MSB group at tt; small, because their junctions load CL.
*  - top-plate NMOS to vr, 1 um: little channel charge at the sampling
*    instant (~1 fC, common mode to first order).
*  - references: PMOS to vrefp 2, 1, 0.5, 0.42.. um, NMOS to vrefn 1, 0.5,
*    0.42.. um: a trial settles within ~1/8 LSB2 (9 mV at the stage-2
*    input, ~1 mV input-referred) in 4.75 ns at ss_cold, where the PMOS
*    passing 1.5 V has only ~0.4 V of overdrive; no larger, since their
*    junctions are part of CL.
*
"""
    s += side(P)
    s += ".subckt %s x2p x2n op on bstp bstn vrefp vrefn vr bstr samp tp d4 d3 d2 d1 d0\n+ sampd vdda vss\n" % P
    s += timing(P)
    s += "* bit complements for the N side\n"
    for b in '43210':
        s += inv("b%s" % b, "d%sb" % b, "d%s" % b, 0.42)
    groups = [('4', 16, 2.0, 2.0, 1.0), ('3', 8, 1.0, 1.0, 0.5), ('2', 4, 0.5, 0.5, 0.42),
              ('1', 2, 0.42, 0.42, 0.42), ('0', 1, 0.42, 0.42, 0.42), ('x', 1, 0.42, 0.42, 0.42)]
    s += array(P, groups, 2, ('x2p', 'op'), ('x2n', 'on'), ('vss', 'vdda'))
    s += "* top plates to vr (well on VSS, as in kaudra_cdac4)\n"
    s += fet("XMtp", "x2p", "bstr", "vr", "vss", "nfet", 1.0)
    s += fet("XMtn", "x2n", "bstr", "vr", "vss", "nfet", 1.0)
    s += ".ends %s\n" % P
    return s


if __name__ == '__main__':
    here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for name, text in (('kaudra_cdac4', cdac4()), ('kaudra_cdac5', cdac5())):
        with open(os.path.join(here, name + '.spice'), 'w') as f:
            f.write('* Generated by design/gen/gen_cdac.py; edit the generator, not this file.\n')
            f.write(text)

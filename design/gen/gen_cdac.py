"""Writes design/kaudra_cdac4.spice and design/kaudra_cdac5.spice (run from anywhere)."""
import os
# writes design/kaudra_cdac4.spice and design/kaudra_cdac5.spice
def fet(name, d, g, s, b, typ, w, l=0.15, flavour=""):
    a = round(w * 0.29, 4); p = round(2 * (w + 0.29), 4)
    return "%s %s %s %s %s sky130_fd_pr__%s_01v8%s w=%g l=%g\n+ ad=%g as=%g pd=%g ps=%g\n" % (name, d, g, s, b, typ, flavour, w, l, a, a, p, p)
def inv(name, o, i, wn=0.42, l=0.15, wp=None):
    wp = wp or 2 * wn
    return fet("XM%sp" % name, o, i, "vdda", "vdda", "pfet", wp, l) + fet("XM%sn" % name, o, i, "vss", "vss", "nfet", wn, l)

def side(pfx):
    s = """* reference switches of one group, break-before-make
.subckt %(p)s_side bp e refen refenb vrefp vrefn vdda vss wp=1 wn=0.5
* pmos gate, nand(refen, e)
""" % {'p': pfx}
    s += fet("XMa1", "gp", "refen", "vdda", "vdda", "pfet", 0.42)
    s += fet("XMa2", "gp", "e", "vdda", "vdda", "pfet", 0.42)
    s += fet("XMa3", "gp", "refen", "na", "vss", "nfet", 0.42)
    s += fet("XMa4", "na", "e", "vss", "vss", "nfet", 0.42)
    s += "* nmos gate, nor(refenb, e)\n"
    s += fet("XMb1", "nb", "refenb", "vdda", "vdda", "pfet", 0.84)
    s += fet("XMb2", "gn", "e", "nb", "vdda", "pfet", 0.84)
    s += fet("XMb3", "gn", "refenb", "vss", "vss", "nfet", 0.42)
    s += fet("XMb4", "gn", "e", "vss", "vss", "nfet", 0.42)
    s += "* switches\n"
    s += "XMp bp gp vrefp vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15\n+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}\n"
    s += "XMn bp gn vrefn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15\n+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}\n"
    s += ".ends %s_side\n\n" % pfx
    return s

def timing(pfx):
    s = """* sampd, samp delayed
"""
    s += inv("d1", "s1", "samp", 0.42, 0.5)
    s += inv("d2", "sampd", "s1", 0.84, 0.5)
    s += """* refen = nor(samp, tp, sampdd): the references join only after the
* boosted switches have opened (l = 1 inverters, ~1.2 ns at tt)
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
    s += "* refen buffer\n"
    s += inv("e4", "refenx", "refenb", 1.0, 0.15)
    s += offdrive("offd", "sampd", "f")
    return s


def offdrive(out, clk, tag):
    """out = NOR(clk, clk delayed by four inverters at L = 0.5): falls one gate
    after clk rises, rises ~0.6 ns (tt) after clk falls."""
    s = """* %(o)s ties the switched p-well to vss: it falls one gate after %(c)s
* rises and rises ~0.6 ns after %(c)s falls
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
    s = "* well %s\n" % well
    s += fet("XMw%son" % well, well, boost, level, well, "nfet", 0.42)
    s += fet("XMw%soff" % well, well, off, "vss", "vss", "nfet", 0.42)
    return s


def array(P, groups, unit, pside, nside, dummy):
    """The unit capacitors, input (bus) switch and reference switches of each
    group, P side then N side. groups: (name, units, input width, PMOS width,
    NMOS width); unit: the MIM unit's side in um; pside/nside: (top plate,
    input); dummy: what the dummy group's P and N sides are set by."""
    s = """* switched p-wells of the input switches
"""
    s += wellsw("bwp", "bstp", pside[1], "offd")
    s += wellsw("bwn", "bstn", nside[1], "offd")
    for g, n, wi, wp, wn in groups:
        s += "* group %s, %d unit%s a side\n" % (g if g != 'x' else 'dummy', n, 's' if n > 1 else '')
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
    s = side(P)
    s += ".subckt %s xp xn inp inn bstp bstn vrefp vrefn vcm bstcm samp tp d3 d2 d1 d0 shift\n+ sampd vdda vss\n" % P
    s += timing(P)
    s += "* bit complements\n"
    for b in '3210':
        s += inv("b%s" % b, "d%sb" % b, "d%s" % b, 0.42)
    groups = [('3', 8, 4.0, 4.0, 1.5), ('2', 4, 2.0, 2.0, 0.75), ('1', 2, 1.0, 1.0, 0.42),
              ('0', 1, 0.5, 0.5, 0.42), ('x', 1, 0.5, 0.5, 0.42)]
    s += array(P, groups, 4, ('xp', 'inp'), ('xn', 'inn'), ('shift', 'vdda'))
    s += """* top plates to vcm, wells on vss (a switched well ran away)
* Low-threshold devices: the gate is lifted from vbl, about 1 V above VCM at
* ss_cold, where a standard device is near threshold.
"""
    s += fet("XMtp", "xp", "bstcm", "vcm", "vss", "nfet", 2.0, flavour="_lvt")
    s += fet("XMtn", "xn", "bstcm", "vcm", "vss", "nfet", 2.0, flavour="_lvt")
    s += ".ends %s\n" % P
    return s


def cdac5():
    P = 'kaudra_cdac5'
    s = side(P)
    s += ".subckt %s x2p x2n op on bstp bstn vrefp vrefn vr bstr samp tp d4 d3 d2 d1 d0\n+ sampd vdda vss\n" % P
    s += timing(P)
    s += "* bit complements\n"
    for b in '43210':
        s += inv("b%s" % b, "d%sb" % b, "d%s" % b, 0.42)
    groups = [('4', 16, 2.0, 2.0, 1.0), ('3', 8, 1.0, 1.0, 0.5), ('2', 4, 0.5, 0.5, 0.42),
              ('1', 2, 0.42, 0.42, 0.42), ('0', 1, 0.42, 0.42, 0.42), ('x', 1, 0.42, 0.42, 0.42)]
    s += array(P, groups, 2, ('x2p', 'op'), ('x2n', 'on'), ('vss', 'vdda'))
    s += "* top plates to vr, wells on vss\n"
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

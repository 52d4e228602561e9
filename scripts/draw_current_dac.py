#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_current_dac.py -- types out the current_dac schematic
# ----------------------------------------------------------------------------
# xschem/current_dac.sch is generated from the device table below; edit the
# table, not the schematic.
import sys

P = {
    # nMOS DAC
    "nu_w": 2.0, "nu_l": 4.0,            # nMOS DAC unit and its input
    "in_w": 2.0, "in_l": 2.0,            # copies of the input diode
    "b1_w": 2.0, "b1_l": 2.0, "b1c_w": 20.0, "b1c_l": 0.5,
    "bc_w": 16.0, "bc_l": 2.0,
    "nc_w": 4.0, "nc_l": 0.5,            # unit cascode
    # pMOS DAC
    "pu_w": 4.0, "pu_l": 2.0,
    "pc_w": 8.0, "pc_l": 0.5,
    # cascode bias diodes
    "vcn_w": 0.5, "vcn_l": 4.0,
    "vcp_w": 1.0, "vcp_l": 2.0,
    "sw_w": 0.5, "sw_l": 1.0,
    # decoupling, per finger and fingers
    "dcn_w": 10.0, "dcn_l": 4.0, "dcn_ng": 64,
    "dcp_w": 10.0, "dcp_l": 4.0, "dcp_ng": 80,
}


def fmt(v):
    s = ("%.3f" % v).rstrip("0").rstrip(".")
    return s + "u"


devices = []   # (name, kind, w, l, ng, d, g, s, b, comment)


def dev(name, kind, w, l, ng, d, g, s, b, comment):
    devices.append((name, kind, w, l, ng, d, g, s, b, comment))


# input diodes
for i in range(4):
    dev("MIN%d" % i, "n", 2.0, 2.0, 1, "IREF", "IREF", "VSS", "VSS",
        "input diode, one of four, so one unit is IREF/4")

# code inverters
for k in range(5):
    dev("MIVP%d" % k, "p", 1.0, 0.13, 1, "CODEB%d" % k, "CODE%d" % k, "VDD", "VDD",
        "code inverter, static level, minimum size")
    dev("MIVN%d" % k, "n", 0.5, 0.13, 1, "CODEB%d" % k, "CODE%d" % k, "VSS", "VSS",
        "code inverter, static level, minimum size")

# bias branches
dev("MNB1", "n", P["b1_w"], P["b1_l"], 1, "NB1", "IREF", "VSS", "VSS",
    "about one unit, feeds the VCP diode")
dev("MNB1C", "n", P["b1c_w"], P["b1c_l"], 1, "VCP", "IREF", "NB1", "VSS",
    "wide cascode from IREF, keeps the bias currents from following VDD")
dev("MPVC", "p", P["vcp_w"], P["vcp_l"], 1, "VCP", "VCP", "VDD", "VDD",
    "weak diode, W set for equal margins of pMOS unit and cascode at code 31, slow")
dev("MPB4", "p", P["vcp_w"], P["vcp_l"], 1, "VCN2", "VCP", "VDD", "VDD",
    "copy of the VCP diode, about one unit for the VCN2 stack")
dev("MNX2", "n", P["bc_w"], P["bc_l"], 1, "VCN2", "VCN2", "NX", "VSS",
    "cascode replica, VCN2 sits one cascode Vgs above the input's Vgs")
dev("MNX1", "n", P["in_w"], P["in_l"], 1, "NX", "NX", "VSS", "VSS",
    "input diode replica")
dev("MNB2", "n", P["in_w"], P["in_l"], 1, "NB2", "IREF", "VSS", "VSS",
    "one unit copied from the input")
dev("MNB2C", "n", P["bc_w"], P["bc_l"], 1, "PG", "VCN2", "NB2", "VSS",
    "cascode at VCN2, gives this copy the input diode's Vds, L=2u so PG moving with VDD barely reaches it")
dev("MPIN", "p", P["pu_w"], P["pu_l"], 1, "PIS", "PG", "VDD", "VDD",
    "pMOS input, one pMOS unit")
dev("MPINC", "p", P["pc_w"], P["pc_l"], 1, "PG", "VCP", "PIS", "VDD",
    "input cascode, diode taken at its drain so the input sees the DAC units' Vsd")
dev("MPR", "p", P["pu_w"], P["pu_l"], 1, "PRS", "PG", "VDD", "VDD",
    "one pMOS unit, feeds the nMOS DAC input")
dev("MPRC", "p", P["pc_w"], P["pc_l"], 1, "NG", "VCP", "PRS", "VDD",
    "cascode as in the pMOS DAC")
dev("MNR", "n", P["nu_w"], P["nu_l"], 1, "NRS", "NG", "VSS", "VSS",
    "nMOS DAC input, one 2u/4u unit")
dev("MNRC", "n", P["nc_w"], P["nc_l"], 1, "NG", "VCN", "NRS", "VSS",
    "input cascode, diode taken at its drain so the input sees the DAC units' Vds")
dev("MPB3", "p", P["vcp_w"], P["vcp_l"], 1, "VCN", "VCP", "VDD", "VDD",
    "copy of the VCP diode, feeds the VCN diode")
dev("MNVC", "n", P["vcn_w"], P["vcn_l"], 1, "VCN", "VCN", "VSS", "VSS",
    "weak diode, L set for equal margins of nMOS unit and cascode at code 31, slow")

# nMOS DAC, sinks (n+1) units from the master source
branches = [("U", 1)] + [(str(k), 2 ** k) for k in range(5)]
for tag, n in branches:
    gate = "NG" if tag == "U" else "NGS" + tag
    dev("MNU" + tag, "n", P["nu_w"] * n, P["nu_l"], n, "NS" + tag, gate, "VSS", "VSS",
        "%d unit%s of 2u/4u, L=4u keeps NG above the units' Vds plus a cascode Vdsat" % (n, "s" if n > 1 else ""))
    dev("MNC" + tag, "n", P["nc_w"] * n, P["nc_l"], n, "VBP", "VCN", "NS" + tag, "VSS",
        "cascode, 4u/0.5u a unit, low Vdsat for 0.35 V of headroom")
for k in range(5):
    dev("MNTN%d" % k, "n", P["sw_w"], P["sw_l"], 1, "NGS%d" % k, "CODE%d" % k, "NG", "VSS",
        "gate switch, L=1u against leakage out of NG when hot")
    dev("MNTP%d" % k, "p", P["sw_w"], P["sw_l"], 1, "NGS%d" % k, "CODEB%d" % k, "NG", "VDD",
        "gate switch, L=1u against leakage out of NG when hot")
    dev("MNOF%d" % k, "n", P["sw_w"], P["sw_l"], 1, "NGS%d" % k, "CODEB%d" % k, "VSS", "VSS",
        "holds the units off, L=1u against leakage out of NG")
    dev("MNPU%d" % k, "p", P["sw_w"], P["sw_l"], 1, "NS%d" % k, "CODE%d" % k, "VDD", "VDD",
        "parks NS at VDD so an off branch leaks nothing from VBP")

# pMOS DAC, sources (n+1) units into the master sink
for tag, n in branches:
    gate = "PG" if tag == "U" else "PUG" + tag
    dev("MPU" + tag, "p", P["pu_w"] * n, P["pu_l"], n, "PS" + tag, gate, "VDD", "VDD",
        "%d pMOS unit%s of 4u/2u" % (n, "s" if n > 1 else ""))
    dev("MPC" + tag, "p", P["pc_w"] * n, P["pc_l"], n, "VBN", "VCP", "PS" + tag, "VDD",
        "cascode, 8u/0.5u a unit, low Vdsat for 0.35 V of headroom")
for k in range(5):
    dev("MPTN%d" % k, "n", P["sw_w"], P["sw_l"], 1, "PUG%d" % k, "CODE%d" % k, "PG", "VSS",
        "gate switch, L=1u against leakage when hot")
    dev("MPTP%d" % k, "p", P["sw_w"], P["sw_l"], 1, "PUG%d" % k, "CODEB%d" % k, "PG", "VDD",
        "gate switch, L=1u against leakage when hot")
    dev("MPOF%d" % k, "p", P["sw_w"], P["sw_l"], 1, "PUG%d" % k, "CODE%d" % k, "VDD", "VDD",
        "holds the units off, L=1u")
    dev("MPPD%d" % k, "n", P["sw_w"], P["sw_l"], 1, "PS%d" % k, "CODEB%d" % k, "VSS", "VSS",
        "parks PS at VSS so an off branch leaks nothing into VBN")

# masters
dev("MMN", "n", 8.0, 1.5, 2, "VBN", "VBN", "MNS", "VSS",
    "master sink, replica of the local sink leg")
dev("MMNS", "n", 2.0, 0.13, 1, "MNS", "VDD", "VSS", "VSS",
    "replica of the leg's rail-end switch, always on")
dev("MMP", "p", 12.0, 0.5, 2, "VBP", "VBP", "MPS", "VDD",
    "master source, replica of the local source leg")
dev("MMPS", "p", 4.0, 0.13, 1, "MPS", "VSS", "VDD", "VDD",
    "replica of the leg's rail-end switch, always on")

# decoupling
dev("MDN", "n", P["dcn_w"] * P["dcn_ng"], P["dcn_l"], P["dcn_ng"], "VSS", "VBN", "VSS", "VSS",
    "VBN decoupling, 2560 um2: one leg moves another 0.22 % at code 3, 10 tau is 4.3 us at code 0")
dev("MDP", "p", P["dcp_w"] * P["dcp_ng"], P["dcp_l"], P["dcp_ng"], "VDD", "VBP", "VDD", "VDD",
    "VBP decoupling, 3200 um2, larger because the source leg has twice the gate: 0.24 % at code 3")

out = []
out.append("v {xschem version=3.4.5 file_version=1.2}")
for c in "GKVSE":
    out.append(c + " {}")
out.append("T {current_dac.sch -- cascoded binary-weighted bias DAC} -400 -700 0 0 0.4 0.4 {}")
ports = [("ipin", "IREF")] + [("ipin", "CODE%d" % k) for k in range(5)] + \
        [("opin", "VBN"), ("opin", "VBP"), ("iopin", "VDD"), ("iopin", "VSS")]
for i, (sym, lab) in enumerate(ports):
    out.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (sym, -600 + 40 * i, i + 1, lab))

label = 0
cols = 8
for i, (name, kind, w, l, ng, d, g, s, b, comment) in enumerate(devices):
    x = 400 * (i % cols)
    y = 300 * (i // cols)
    sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}"
               % (sym, x, y, name, fmt(l), fmt(w), ng, sym))
    dy_d, dy_s = (-30, 30) if kind == "n" else (30, -30)
    for (px, py, net, flip) in [(x - 20, y, g, 0), (x + 20, y + dy_d, d, 1),
                                (x + 20, y + dy_s, s, 1), (x + 20, y, b, 1)]:
        label += 1
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (px, py, flip, label, net))
    out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (comment, x - 60, y + 50))
open(sys.argv[1] if len(sys.argv) > 1 else "current_dac.sch", "w").write("\n".join(out) + "\n")

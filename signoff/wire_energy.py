#!/usr/bin/env python3
"""signoff/wire_energy.py RAW NETLIST VDD OUT.md ?CORNER?

Where the extracted macro's read energy goes: the energy the supply spends charging each net's
extracted wire capacitance during cycles C-F of bench/macro.tcl (the cycles of its e_read figure, four
cycles of 4 ns, both read ports reading in each, 8 port accesses).

  RAW      ngspice binary raw of bench/macro.tcl -raw on the extracted macro (build/netdir/macropex)
  NETLIST  that extracted netlist (flat; its C lines are the wire capacitances, coupling included)

Per net: E = C_wire x VDD x (sum of its rising voltage steps in the window). A coupling capacitance is
counted on both of its nets (an upper bound for two nets that switch together). Gate and junction
capacitances are in the device models and are not counted here: the difference between the supply energy
and the wire total is the devices' share (their capacitances, short-circuit current, leakage).
Nets driven by the bench (address and clock pins) are charged by the bench's sources, not by VPWR, and
are listed apart. The DOUT bench load (-cload, 5 fF) is reported on its own line.

Nets are named by role from what they connect to (the drawn devices of this design): a class whose net
count differs from the design's (e.g. 32 LBLs) is flagged in the report, so a changed netlist cannot be
misread silently. Exits 2 on unreadable input.
"""
import re
import sys
from collections import Counter, defaultdict

try:
    import numpy as np
except ImportError:
    sys.exit("wire_energy: python3 numpy is required")

P = 4e-9                      # bench/macro.tcl cycle
T0, T1 = 4 * P + P / 2, 8 * P + P / 2   # cycles C-F, rising clock edge to rising clock edge
CLOAD = 5e-15                 # bench/macro.tcl -cload default


def readraw(fn):
    names, nv, npnt = [], 0, 0
    with open(fn, 'rb') as f:
        while True:
            line = f.readline()
            if not line:
                sys.exit(f"wire_energy: {fn}: no Binary section (not an ngspice binary raw file)")
            line = line.decode(errors='replace')
            if line.startswith('No. Variables'):
                nv = int(line.split(':')[1])
            elif line.startswith('No. Points'):
                npnt = int(line.split(':')[1])
            elif line.startswith('Variables'):
                for _ in range(nv):
                    names.append(f.readline().decode().split()[1].lower())
            elif line.startswith('Binary'):
                break
        d = np.fromfile(f, dtype=np.float64, count=nv * npnt)
    if nv == 0 or d.size != nv * npnt:
        sys.exit(f"wire_energy: {fn}: truncated ({d.size} of {nv * npnt} values)")
    return names, d.reshape(npnt, nv)


UNIT = {'f': 1.0, 'p': 1e3, 'a': 1e-3, 'n': 1e6}


def netlist(fn):
    caps, devs, pins = defaultdict(float), defaultdict(list), set()
    with open(fn) as f:
        for line in f:
            if line.lower().startswith('.subckt'):
                pins = {x.lower() for x in line.split()[2:]}
            elif line[:1] in 'Cc':
                p = line.split()
                v = p[3]
                m = UNIT.get(v[-1], None)
                c = float(v[:-1]) * m if m is not None else float(v) * 1e15
                for n in p[1:3]:
                    caps[n.lower()] += c
            elif line[:1] in 'Xx':
                p = line.split()
                w = re.search(r'\bw=([0-9.]+)', line)
                model = p[5].replace('sky130_fd_pr__', '')
                for term, n in zip('dgs', p[1:4]):
                    devs[n.lower()].append((term, model, float(w.group(1)) if w else 0.0, p[2].lower()))
    if not caps or not devs:
        sys.exit(f"wire_energy: {fn}: no capacitors or no devices (not an extracted netlist)")
    return caps, devs, pins


# role of a net from its devices: (terminal, model prefix, width) counts
def sig(devs, n):
    c = Counter()
    for term, model, w, g in devs.get(n, []):
        c[(term, model, round(w, 2))] += 1
    return c


# expected net counts of this design's classes (8 bits, 2 read ports, 2 LBL halves, 32 rows)
EXPECT = {'LBL': 32, 'DOUT wire': 16, 'M (NAND merge output)': 16, 'GBL / GB': 32,
          'PAC (clocked PA line)': 8, 'PREN (GBL precharge pulse)': 2, 'RWL (read select)': 64,
          'CKD (keeper clock)': 4, 'PCK (LBL precharge clock)': 4, 'port clock (clock buffer output)': 2}


def classify(devs, pins):
    role = {}
    for n in devs:
        c = sig(devs, n)
        if n.startswith('dout'):
            role[n] = 'DOUT wire'
        elif n in pins:
            role[n] = 'input pin (bench-driven)'
        elif c[('g', 'pfet_01v8_hvt', 0.84)] == 8 and c[('g', 'nfet_01v8', 0.84)] == 8:
            role[n] = 'PREN (GBL precharge pulse)'
        elif c[('g', 'nfet_01v8', 0.84)] == 4 and c[('g', 'pfet_01v8_hvt', 0.84)] == 4:
            role[n] = 'port clock (clock buffer output)'
        elif c[('g', 'nfet_01v8', 0.63)] == 8 and c[('g', 'pfet_01v8_hvt', 0.42)] == 8:
            role[n] = 'PAC (clocked PA line)'
        elif c[('g', 'nfet_01v8', 0.42)] == 8 and c[('g', 'pfet_01v8_hvt', 0.42)] == 8:
            role[n] = 'CKD (keeper clock)'
        elif c[('g', 'pfet_01v8', 0.52)] == 8:
            role[n] = 'PCK (LBL precharge clock)'
        elif c[('d', 'nfet_01v8', 0.64)] + c[('s', 'nfet_01v8', 0.64)] >= 8:
            role[n] = 'LBL'
        elif c[('g', 'nfet_01v8', 0.64)] == 8:
            role[n] = 'RWL (read select)'
        elif c[('g', 'pfet_01v8_hvt', 0.42)] == 2 and c[('g', 'nfet_01v8', 0.84)] == 1:
            role[n] = 'M (NAND merge output)'
    # GBL: the net a PREN-gated pfet precharges; GB: the net its hold-latch inverter drives (gate of the
    # nfet keeper whose drain is the GBL)
    pren = {n for n, r in role.items() if r.startswith('PREN')}
    gbl = set()
    for n, ds in devs.items():
        if n in role:
            continue
        for term, model, w, g in ds:
            if term in 'ds' and model.startswith('pfet') and g in pren and n not in ('vpwr', 'vgnd'):
                gbl.add(n)
    for n in gbl:
        role[n] = 'GBL / GB'
    # GB: the net the GBL's hold-latch inverter drives (drain of a pfet and an nfet gated by a GBL)
    for n, ds in devs.items():
        if n in role or n in ('vpwr', 'vgnd'):
            continue
        if {m.split('_')[0] for term, m, w, g in ds if term in 'ds' and g in gbl} == {'pfet', 'nfet'}:
            role[n] = 'GBL / GB'
    return role


def main(argv):
    if len(argv) < 5:
        sys.exit("usage: signoff/wire_energy.py RAW NETLIST VDD OUT.md ?CORNER?")
    raw, net, vdd, out = argv[1], argv[2], float(argv[3]), argv[4]
    corner = argv[5] if len(argv) > 5 else ''
    names, d = readraw(raw)
    caps, devs, pins = netlist(net)
    role = classify(devs, pins)
    t = d[:, 0]
    w = (t >= T0) & (t <= T1)
    if not w.any() or t[-1] < T1:
        sys.exit(f"wire_energy: {raw}: the transient ends at {t[-1]*1e9:.1f} ns, before the window end {T1*1e9:.1f} ns")
    if 'i(vdd)' not in names:
        sys.exit(f"wire_energy: {raw}: no i(vdd) vector")
    q = -np.trapezoid(d[w, names.index('i(vdd)')], t[w]) * vdd
    acc = 8.0
    E, Cw, N = defaultdict(float), defaultdict(float), defaultdict(int)
    per_net = []
    dout_rises = 0.0
    for i, n in enumerate(names):
        m = re.match(r'v\((.*)\)$', n)
        if not m:
            continue
        nn = m.group(1).replace('xdut.', '')
        if nn in ('vpwr', 'vgnd') or '.' in nn:
            continue
        dv = np.diff(d[w, i])
        up = float(dv[dv > 0].sum())
        c = caps.get(nn, 0.0)
        r = role.get(nn, 'other')
        e = c * 1e-15 * vdd * up
        E[r] += e
        Cw[r] += c
        N[r] += 1
        per_net.append((e, c, up / vdd, nn, r))
        if r == 'DOUT wire':
            dout_rises += up / vdd
    wire = sum(v for k, v in E.items() if not k.startswith('input pin'))
    eload = CLOAD * vdd * vdd * dout_rises
    L = [f"## {corner.replace('_', '/') if corner else 'Read energy by net class'}", "",
         "Generated by `make post-energy` (signoff/wire_energy.py on a transient of bench/macro.tcl on the extracted",
         "macro, build/netdir/macropex): cycles C-F, both ports reading, 8 port accesses. Per net: extracted wire",
         "capacitance (coupling counted on both nets) x VDD x the sum of its rising steps. Gate and junction",
         "capacitances are in the device models: supply energy minus wire minus DOUT load is the devices' share.", "",
         f"- supply energy (VPWR), cycles C-F: {q*1e12:.3f} pJ = **{q*1e12/acc:.3f} pJ per port access** (bench/macro.tcl's e_read over the same window, its own integration)",
         f"- wire capacitance charged from VPWR: {wire*1e12:.3f} pJ = **{wire*1e12/acc:.3f} pJ per access** ({100*wire/q:.0f} %)",
         f"- DOUT bench load (5 fF per output, {dout_rises:.1f} rising edges over 16 outputs): {eload*1e12/acc:.3f} pJ per access",
         f"- devices (the rest): {(q-wire-eload)*1e12/acc:.3f} pJ per access", "",
         "| net class | nets (design) | wire C total (fF) | mean rises per net | energy per access (fJ) | share of supply |",
         "|---|---|---|---|---|---|"]
    for k in sorted(E, key=lambda k: -E[k]):
        if k.startswith('input pin'):
            continue
        exp = EXPECT.get(k)
        cnt = f"{N[k]}" + (f" ({exp})" if exp is not None else "") + (" **count differs**" if exp is not None and exp != N[k] else "")
        rises = sum(p[2] for p in per_net if p[4] == k) / max(N[k], 1)
        L.append(f"| {k} | {cnt} | {Cw[k]:.1f} | {rises:.2f} | {E[k]*1e15/acc:.1f} | {100*E[k]/q:.1f} % |")
    for k in EXPECT:
        if k not in N:
            L.append(f"| {k} | 0 ({EXPECT[k]}) **count differs** | - | - | - | - |")
    ei = sum(v for k, v in E.items() if k.startswith('input pin'))
    L += ["", f"Input pins charged by the bench's sources, not counted in e_read: {ei*1e15/acc:.1f} fJ per access.", "",
          "Largest single nets (VPWR-charged):", "", "| net | class | wire C (fF) | rises | energy per access (fJ) |", "|---|---|---|---|---|"]
    for e, c, r, nn, k in sorted((p for p in per_net if not p[4].startswith('input pin')), reverse=True)[:12]:
        L.append(f"| `{nn}` | {k} | {c:.2f} | {r:.2f} | {e*1e15/acc:.1f} |")
    tmp = out + '.tmp'
    with open(tmp, 'w') as f:
        f.write('\n'.join(L) + '\n')
    import os
    os.replace(tmp, out)
    print(f"wire_energy: {out}: supply {q*1e12/acc:.3f} pJ/access, wire {wire*1e12/acc:.3f} pJ/access")


if __name__ == '__main__':
    main(sys.argv)

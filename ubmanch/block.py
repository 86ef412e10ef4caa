"""The OpenROAD block of issue #5: every built cell of ours between kit flops and
buffers, placed and routed between kit rows, then checked with the kit's DRC and LVS.

`python -m ubmanch.block` (run by `make block`) does every step and writes
reports/pin_access.md and reports/block_timing.md; build products (netlist, DEF,
ODB, GDS, run folders) land in build/block/.

Steps:
  netlist()   structural Verilog of block carry16 from the cell table
  npcheck     the N/P cascade checker on that netlist and on the routed one
  simulate()  iverilog: kit Verilog models for kit cells, views/ubmanch.v for ours
              (NORA precharge/evaluate behaviour, structural slices), random
              vectors against the carries of a+b+ci and the group propagates
  flow()      openroad -exit block/flow.tcl (floorplan with -additional_sites,
              PDN, placement, routing, pin access dump, STA at typ and slow) with the
              SDC, utilisation, wire RC and router iterations of spec [sdc] / [block];
              what it applied (applied.sdc, wire_rc.txt) is compared with the spec
  rows_ok()   every double-height instance on an even kit row, R0/MY, so VSS is outer
  gds()       KLayout: the routed DEF with kit GDS and build/gds/ubmanch.gds cells
  cdl()       the routed Verilog as CDL, with our hand CDL and the kit CDL
  drc/lvs     the kit runners (ubmanch.drc, ubmanch.lvs)

One set of input flops (ci, g = a&b, p = a^b of 16 bits; Q and Q_N) feeds five parts,
each observed by output flops through a kit inv_1 (inverted node) or buf_1 (true node):

 1. static chain, 16 discrete stages u_st<i> (outputs co1..co16). Stage i adds
    Cout = G + P.Cin with alternating polarity:
      even i: aoi21(A1=P, A2=c, B1=G)     = !(P.c + G)          = !c[i+1]
      odd i:  oai21(A1=!P, A2=!c, B1=!G)  = !((!P + !c) . !G)   = G + P.c = c[i+1]
    The true G/P come from the input flops' Q and the inverted ones from their Q_N,
    so no extra inverter sits on the G/P inputs. Drive alternates x1, x1, x2, x2 so
    every static master is used.
 2. static slices: four ubm_carry4_st u_ss<k> chained CO -> CI (outputs cs4..cs16).
 3. NORA dynamic chain, bits 0-7 as discrete stages u_dy<i> (dn_aoi21 on even bits,
    true G/P; dp_oai21 on odd bits, G/P from Q_N), bits 8-15 as two ubm_carry4_dyn
    slices u_ds<k> (outputs cd1..cd8, cd12, cd16). N -> P -> N ... throughout.
 4. group propagates of 4/6/8 bits (p[3:0], p[9:4], p[15:8]) by ubm_dn_nand4/6/8
    u_wn<n> from the flops' Q (stable in evaluate) and ubm_dp_nor4/6/8 u_wp<n> from
    their Q_N (outputs pa4/pa6/pa8 and pb4/pb6/pb8, both = AND of the group's p).
 5. clocks: ubm_pckbuf_x1 u_pck0 (chain), u_pck1 (wide gates) and u_pck2 (BiCMOS chain), CK = !clk from a
    kit inv_1. So the dynamic cells precharge while clk is high (right after the
    input flops launch) and evaluate while clk is low; the rising clk edge ends the
    evaluate phase and the (posedge) output flops capture the evaluated nodes then,
    the same edge that starts the next precharge, which reaches the flops' D only
    after the inv_1, the pckbuf, the precharge and the observing inv/buf.
 6. BiCMOS chain (issue #7), bits 0-7 as discrete stages u_bi<i> (ubm_bn_aoi21_x1 on even
    bits, true G/P; ubm_bp_oai21_x1 on odd bits, G/P from Q_N), bits 8-15 as two
    ubm_carry4_bi slices u_bs<k>, N -> P -> N ... as in the NORA chain, clocked by its own
    ubm_pckbuf_x1 u_pck2 (outputs cb1..cb8, cb12, cb16); and the BiCMOS group propagate of
    8 bits (ubm_bn_nand8_x1 u_bwn8, ubm_bp_nor8_x1 u_bwp8; outputs pba8, pbb8).
"""
import json
import os
import random
import re
import subprocess
import sys
import time
from pathlib import Path

from . import cells as table
from . import kit, sdc, wirerc
from . import spec as specmod

ROOT = table.ROOT
OUT = ROOT / "build" / "block"
FLOW_TCL = ROOT / "block" / "flow.tcl"
REPORTS = ROOT / "reports"
TOP = "carry16"
BITS = 16
FLOPS_PER_RST = 8         # each reset buf_1 drives at most this many flops
WIDE_GROUPS = {4: (0, 4), 6: (4, 10), 8: (8, 16)}    # inputs: group of p bits [lo, hi)
DYN_DISCRETE = 8          # dynamic chain: bits below this are discrete stages, the rest slices
SLICE = 4

AOI = "!((A1&A2)|B1)"
OAI = "!((A1|A2)&B1)"

KIT_FLOP = "sg13g2_dfrbp_1"
KIT_INV = "sg13g2_inv_1"
KIT_BUF = "sg13g2_buf_1"
KIT_VERILOG = ("libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
OUR_VERILOG = ROOT / "views" / "ubmanch.v"
CORNERS = specmod.shipped()     # the block is timed at every corner the Liberty ships
KIT_LIB = {c: specmod.kit_lib(c) for c in CORNERS}
OUR_LIB = {c: f"views/ubmanch_{c}.lib" for c in CORNERS}


# ---------------------------------------------------------------- netlist

def chain_cells(style="static"):
    """{(function, drive): Cell} of the built cells of `style` that form a chain stage."""
    out = {}
    for c in table.cells():
        if c.style == style and c.function in (AOI, OAI) and c.inputs == ("A1", "A2", "B1"):
            out[(c.function, c.drive)] = c
    for f in (AOI, OAI):
        if not any(k[0] == f for k in out):
            raise table.CellTableError(f"<{style}>", f"no built cell with function {f} for the carry chain")
    return out


def stages(style="static", bits=BITS):
    """[(cell, inverted_inputs)] for every bit: aoi on even bits (true G/P/c in, !c out),
    oai on odd bits (inverted G/P/c in, true c out). Drive x1,x1,x2,x2,... where it exists."""
    avail = chain_cells(style)
    out = []
    for i in range(bits):
        f = AOI if i % 2 == 0 else OAI
        drives = sorted(d for (ff, d) in avail if ff == f)
        want = drives[(i // 2) % len(drives)]
        c = avail[(f, want)]
        if c.clock and style == "static":
            raise NotImplementedError(f"{c.name}: a clocked cell in the static chain")
        out.append((c, i % 2 == 1))
    return out


def chain_stage(family, kind):
    """The carry stage of a clocked chain from the table: `family` 'dyn' or 'bi', `kind`
    N (aoi21) or P (oai21)."""
    style, f = (f"{family}_n", AOI) if kind == "N" else (f"{family}_p", OAI)
    for c in table.cells():
        if c.style == style and c.function == f and c.inputs == ("A1", "A2", "B1"):
            return c
    raise table.CellTableError(f"<{style}>", f"no built cell with function {f} for the {family} chain")


def slice_cell(first_style, required=True):
    """The built 4-bit slice whose first stage has style `first_style`."""
    for c in table.cells():
        if c.style == "slice" and table.get(c.stages[0]).style == first_style:
            return c
    if not required:
        return None
    raise table.CellTableError("<slice>", f"no built slice starting with a {first_style} stage")


def wide_cell(style, n, required=True):
    """The built N-cell NAND (dyn_n, bi_n) / P-cell NOR (dyn_p, bi_p) of n inputs."""
    op = "&" if style.endswith("_n") else "|"
    for c in table.cells():
        if c.style == style and len(c.inputs) == n and c.function == f"!({op.join(c.inputs)})":
            return c
    if not required:
        return None
    raise table.CellTableError(f"<{style}>", f"no built {n}-input wide gate")


def clock_cell():
    for c in table.cells():
        if c.style == "clock" and c.inputs == ("CK",) and set(c.outputs) == {"CLK", "CLKB"}:
            return c
    raise table.CellTableError("<clock>", "no built precharge clock buffer")


class Design:
    """The block as lists: ports, instances, and for the testbench the reference of
    every output and every dynamic node (kind N precharges high, P low)."""

    def __init__(self, bits=BITS):
        self.bits = bits
        self.insts = []          # (master, name, {pin: net})
        self.outs = []           # (port, ref): ref is ('carry', k) or ('and', lo, hi)
        self.dyn_nodes = []      # (net, kind, ref): end of evaluate: N holds !ref, P holds ref
        self.flops = []          # (name, d, q, qn)
        self.build()

    def add(self, master, name, **pins):
        self.insts.append((master, name, pins))

    def observe(self, node, inverted, port, ref):
        """node -> kit inv/buf -> output flop -> port."""
        d = f"d_{port}"
        if inverted:
            self.add(KIT_INV, f"u_o_{port}", A=node, Y=d)
        else:
            self.add(KIT_BUF, f"u_o_{port}", A=node, X=d)
        self.flops.append((f"u_f_{port}", d, port, f"qn_{port}"))
        self.outs.append((port, ref))

    def build(self):
        bits = self.bits
        self.flops.append(("u_fci", "ci", "c0", "ci_qn"))
        for i in range(bits):
            self.flops.append((f"u_fg{i}", f"g{i}", f"gq{i}", f"gqn{i}"))
            self.flops.append((f"u_fp{i}", f"p{i}", f"pq{i}", f"pqn{i}"))
        gp = lambda i: (f"gqn{i}", f"pqn{i}") if i % 2 else (f"gq{i}", f"pq{i}")

        # 1. static chain of discrete stages
        for i, (c, inv) in enumerate(stages("static", bits)):
            g, p = gp(i)
            self.add(c.name, f"u_st{i}", A1=p, A2=f"c{i}", B1=g, Y=f"c{i + 1}")
            # node c{i+1} holds !carry after an aoi stage (even i), carry after an oai stage
            self.observe(f"c{i + 1}", i % 2 == 0, f"co{i + 1}", ("carry", i + 1))

        # 2. static slices
        st = slice_cell("static")
        prev = "c0"
        for k in range(bits // SLICE):
            pins = {}
            for j in range(SLICE):
                g, p = gp(SLICE * k + j)
                pins[f"G{j}"], pins[f"P{j}"] = g, p
            co = f"s{SLICE * (k + 1)}"
            self.add(st.name, f"u_ss{k}", **pins, CI=prev, CO=co)
            self.observe(co, False, f"cs{SLICE * (k + 1)}", ("carry", SLICE * (k + 1)))
            prev = co

        # clocks: CK = !clk, so evaluate while clk is low and ends on its rising edge
        ck = clock_cell()
        self.add(KIT_INV, "u_ckinv", A="clk", Y="ckn")
        self.add(ck.name, "u_pck0", CK="ckn", CLK="dclk0", CLKB="dclkb0")
        self.add(ck.name, "u_pck1", CK="ckn", CLK="dclk1", CLKB="dclkb1")

        # 3. NORA chain: discrete N/P stages, then dynamic slices
        self.clocked_chain("dyn", "dclk0", "dclkb0", "n", ("u_dy", "u_ds"), "cd")
        # 4. wide gates: group propagate of p[lo:hi], N from Q (stable), P from Q_N (stable)
        self.group_terms("dyn", "dclk1", "dclkb1", "w", "p")

        # 6. BiCMOS chain, wired like the NORA chain, on a precharge clock buffer of its own
        self.add(ck.name, "u_pck2", CK="ckn", CLK="bclk", CLKB="bclkb")
        self.clocked_chain("bi", "bclk", "bclkb", "b", ("u_bi", "u_bs"), "cb")

        # 7. BiCMOS wide gates, where built: the same group terms on the BiCMOS chain's clocks
        self.group_terms("bi", "bclk", "bclkb", "bw", "pb")

    def group_terms(self, family, clk, clkb, node, port):
        """Group propagates AND(p[lo:hi]) of WIDE_GROUPS: the family's N NAND from Q (stable in
        evaluate) and P NOR from Q_N, nodes <node>n<n> / <node>p<n>, ports <port>a<n> / <port>b<n>
        (BiCMOS: only the widths that are built)."""
        for n, (lo, hi) in WIDE_GROUPS.items():
            for kind, q, ck in (("n", "pq", clk), ("p", "pqn", clkb)):
                c = wide_cell(f"{family}_{kind}", n, required=family == "dyn")
                if not c:
                    continue
                y = f"{node}{kind}{n}"
                self.add(c.name, f"u_{node}{kind}{n}", **{a: f"{q}{lo + j}" for j, a in enumerate(c.inputs)},
                         **{c.clock: ck}, Y=y)
                self.dyn_nodes.append((y, kind.upper(), ("and", lo, hi)))
                self.observe(y, kind == "n", f"{port}{'a' if kind == 'n' else 'b'}{n}", ("and", lo, hi))

    def clocked_chain(self, family, clk, clkb, node, inst, port):
        """A NORA carry chain of `family` ('dyn' or 'bi'): N (aoi21) on even bits, P (oai21) on
        odd bits with G/P from Q_N; bits below DYN_DISCRETE as discrete stages, the rest as the
        family's 4-bit slices where one is built (else discrete too). Nodes <node><k>."""
        gp = lambda i: (f"gqn{i}", f"pqn{i}") if i % 2 else (f"gq{i}", f"pq{i}")
        sl = slice_cell(f"{family}_n", required=family == "dyn")
        discrete = DYN_DISCRETE if sl else self.bits
        prev = "c0"
        for i in range(discrete):
            kind = "N" if i % 2 == 0 else "P"
            c = chain_stage(family, kind)
            g, p = gp(i)
            self.add(c.name, f"{inst[0]}{i}", A1=p, A2=prev, B1=g,
                     **{c.clock: clk if c.clock == "CLK" else clkb}, Y=f"{node}{i + 1}")
            self.dyn_nodes.append((f"{node}{i + 1}", kind, ("carry", i + 1)))
            self.observe(f"{node}{i + 1}", kind == "N", f"{port}{i + 1}", ("carry", i + 1))
            prev = f"{node}{i + 1}"
        for k, lo in enumerate(range(discrete, self.bits, SLICE)):
            pins = {}
            for j in range(SLICE):
                pins[f"G{j}"], pins[f"P{j}"] = gp(lo + j)
            out = f"{node}{lo + SLICE}"
            self.add(sl.name, f"{inst[1]}{k}", **pins, CI=prev, CLK=clk, CLKB=clkb, CO=out)
            self.dyn_nodes.append((out, "P", ("carry", lo + SLICE)))
            self.observe(out, False, f"{port}{lo + SLICE}", ("carry", lo + SLICE))
            prev = out

    @property
    def inputs(self):
        return ["ci"] + [f"g{i}" for i in range(self.bits)] + [f"p{i}" for i in range(self.bits)]

    @property
    def data_inputs(self):
        """Every input port but the clock: what the SDC's input delay and driving cell cover."""
        return ["rst_n"] + self.inputs

    @property
    def rst_groups(self):
        return -(-len(self.flops) // FLOPS_PER_RST)

    def verilog(self):
        ins, outs = self.inputs, [p for p, _ in self.outs]
        ng = self.rst_groups
        flops = []
        for k, (name, d, q, qn) in enumerate(self.flops):
            flops.append((KIT_FLOP, name, dict(CLK="clk", D=d, RESET_B=f"rst_b{k * ng // len(self.flops)}", Q=q, Q_N=qn)))
        body = [(KIT_BUF, f"u_rstbuf{k}", dict(A="rst_n", X=f"rst_b{k}")) for k in range(ng)] + flops + self.insts
        ports = {"clk", "rst_n", *ins, *outs}
        wires = sorted({n for _, _, pins in body for n in pins.values()} - ports,
                       key=lambda s: (re.sub(r"\d+", "", s), int(re.sub(r"\D", "", s) or 0), s))
        L = [f"// {TOP}: every built cell of the ubmanch table between kit flops, written by ubmanch/block.py",
             f"module {TOP} (clk, rst_n, {', '.join(ins)}, {', '.join(outs)});",
             "  input clk, rst_n;", f"  input {', '.join(ins)};", f"  output {', '.join(outs)};"]
        for k in range(0, len(wires), 12):
            L.append(f"  wire {', '.join(wires[k:k + 12])};")
        for master, name, pins in body:
            L.append(f"  {master} {name} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")
        L += ["endmodule", ""]
        return "\n".join(L)


def netlist(bits=BITS):
    return Design(bits).verilog()


def write_netlist(out=OUT):
    out.mkdir(parents=True, exist_ok=True)
    p = out / f"{TOP}.v"
    p.write_text(netlist())
    return p


def used_masters(text):
    return sorted(set(re.findall(r"^\s*(ubm_\w+) ", text, re.M)))


# ---------------------------------------------------------------- simulation

def behavioural_models(names):
    """Verilog models of static cells from the table's function strings (Liberty ops ! & | are Verilog's)."""
    out = []
    for n in names:
        c = table.get(n)
        ports = list(c.inputs) + list(c.outputs)
        out += [f"module {c.name} ({', '.join(ports)});", f"  input {', '.join(c.inputs)};",
                f"  output {c.outputs[0]};", f"  assign {c.outputs[0]} = {c.function};", "endmodule", ""]
    return "\n".join(out)


def _ref(ref, bits):
    """Verilog expression of a reference: bit k of the carries, or the AND of p[lo:hi)."""
    if ref[0] == "carry":
        return f"carries[{ref[1]}]"
    return f"(&p[{ref[2] - 1}:{ref[1]}])"


def testbench(vectors=200, seed=5, bits=BITS, design=None):
    """Random a, b, ci; g=a&b, p=a^b into the flops. One vector per two clock periods
    (10 ns, rising edges at 5 + 10k):
      negedge   inputs applied
      posedge   input flops launch; the dynamic cells precharge (clk high)
      +2.5 ns   every N node must be 1, every P node 0 (precharge)
      negedge   evaluate begins (clk low)
      +4.8 ns   end of evaluate, 0.2 ns before the edge: every N node must hold
                !reference, every P node reference
      posedge   output flops capture: +1 ns every output must equal its reference
                (carries of a+b+ci: ((a+b+ci) ^ a ^ b) >> k, or the AND of a p group)."""
    D = design or Design(bits)
    rnd = random.Random(seed)
    vec = [(rnd.getrandbits(bits), rnd.getrandbits(bits), rnd.getrandbits(1)) for _ in range(vectors)]
    full = (1 << bits) - 1
    vec += [(full, 0, 1), (full, 1, 0), (0, 0, 0), (full, full, 1), (full, 0, 0)]
    ports = ", ".join([f".g{i}(a[{i}] & b[{i}]), .p{i}(a[{i}] ^ b[{i}])" for i in range(bits)]
                      + [f".{p}(o_{p})" for p, _ in D.outs])
    L = ["`timescale 1ns/1ps", "module tb;", "  reg clk = 0, rst_n = 0, ci = 0;",
         f"  reg [{bits - 1}:0] a = 0, b = 0, p = 0;", f"  reg [{bits}:0] s, carries;",
         f"  wire {', '.join(f'o_{p}' for p, _ in D.outs)};",
         "  integer errors = 0, pre_errors = 0, eval_errors = 0, n = 0;",
         f"  {TOP} dut (.clk(clk), .rst_n(rst_n), .ci(ci), {ports});",
         "  always #5 clk = ~clk;",
         f"  task check(input [{bits - 1}:0] ta, input [{bits - 1}:0] tb_, input tc);", "  begin",
         "    @(negedge clk); a = ta; b = tb_; ci = tc;",
         f"    s = ta + tb_ + tc; carries = s ^ {{1'b0, ta}} ^ {{1'b0, tb_}}; p = ta ^ tb_;",
         "    @(posedge clk); #2.5;"]
    for net, kind, _ in D.dyn_nodes:
        want = "1'b1" if kind == "N" else "1'b0"
        L.append(f"    if (dut.{net} !== {want}) begin pre_errors = pre_errors + 1; "
                 f'if (pre_errors < 10) $display("PRECHARGE {net}=%b at %t", dut.{net}, $time); end')
    L.append("    @(negedge clk); #4.8;")
    for net, kind, ref in D.dyn_nodes:
        want = ("!" if kind == "N" else "") + _ref(ref, bits)
        L.append(f"    if (dut.{net} !== {want}) begin eval_errors = eval_errors + 1; "
                 f'if (eval_errors < 10) $display("EVALUATE {net}=%b a=%h b=%h ci=%b", dut.{net}, ta, tb_, tc); end')
    L.append("    @(posedge clk); #1; n = n + 1;")
    for port, ref in D.outs:
        L.append(f"    if (o_{port} !== {_ref(ref, bits)}) begin errors = errors + 1; "
                 f'if (errors < 10) $display("MISMATCH {port}=%b a=%h b=%h ci=%b", o_{port}, ta, tb_, tc); end')
    L += ["  end", "  endtask", "  initial begin", "    #12 rst_n = 1;"]
    for a, b, c in vec:
        L.append(f"    check({bits}'h{a:04x}, {bits}'h{b:04x}, 1'b{c});")
    L += ['    $display("RESULT vectors=%0d errors=%0d precharge=%0d evaluate=%0d", n, errors, pre_errors, eval_errors);',
          "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def simulate(out=OUT, vectors=200, text=None, full=False):
    """(vectors, errors, log) from iverilog on the block netlist (or on `text` instead);
    errors counts output mismatches plus precharge and end-of-evaluate node errors
    (full=True: (vectors, {'outputs', 'precharge', 'evaluate'}, log))."""
    out.mkdir(parents=True, exist_ok=True)
    v = write_netlist(out) if text is None else out / f"{TOP}.v"
    if text is not None:
        v.write_text(text)
    (out / "tb_carry16.v").write_text(testbench(vectors))
    kitv = [str(kit.kit_file(f)) for f in KIT_VERILOG]
    exe = out / "tb_carry16.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "tb", str(out / "tb_carry16.v"), str(v),
                        str(OUR_VERILOG), *kitv], capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError("iverilog failed:\n" + p.stderr[-3000:])
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=out)
    (out / "sim.log").write_text(r.stdout + r.stderr)
    m = re.search(r"RESULT vectors=(\d+) errors=(\d+) precharge=(\d+) evaluate=(\d+)", r.stdout)
    if not m:
        raise RuntimeError("simulation printed no RESULT line:\n" + r.stdout[-2000:] + r.stderr[-2000:])
    n, e, pre, ev = (int(x) for x in m.groups())
    if full:
        return n, dict(outputs=e, precharge=pre, evaluate=ev), r.stdout
    return n, e + pre + ev, r.stdout


def npcheck_netlist(path):
    """None when the N/P checker accepts the netlist, else its message."""
    from . import npcheck
    try:
        npcheck.check_file(path)
        return None
    except npcheck.CascadeError as e:
        return str(e)


# ---------------------------------------------------------------- OpenROAD

def _env(out=OUT):
    env = dict(os.environ)
    env.update(PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), UBM_ROOT=str(ROOT), UBM_OUT=str(out),
               FLOW_HOME=str(wirerc.FLOW_HOME))
    return env


def wire_rc_file(s=None):
    """The one wire RC file the flow sources (spec [block] wire_rc): setRC.tcl's set_layer_rc
    has no -corner, so it sets every corner, and the spec must name one file for all of them."""
    names = set((s or specmod.SPEC)["block"]["wire_rc"].values())
    if len(names) != 1:
        raise specmod.SpecError(f"spec [block] wire_rc names {sorted(names)}: the flow applies one set to every corner")
    return wirerc.path(names.pop())


def flow_env(out=OUT, s=None):
    """The flow's environment: its SDC (written here from spec [sdc]) and spec [block] values."""
    s = s or specmod.SPEC
    path = out / f"{TOP}.sdc"
    path.write_text(sdc.text(s))
    env = _env(out)
    env.update(UBM_SDC=str(path), UBM_UTIL=str(s["block"]["utilisation_pct"]),
               UBM_DRT_END_ITER=str(s["block"]["max_drt_iterations"]), UBM_WIRE_RC=str(wire_rc_file(s)),
               UBM_SDC_DIGITS=str(sdc.DIGITS),
               UBM_LIBS=" ".join(f"{c} {KIT_LIB[c]} {OUR_LIB[c]}" for c in CORNERS))
    return env


def flow(out=OUT):
    """openroad -exit block/flow.tcl; returns its log text. Raises when it stops early."""
    p = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(min(os.cpu_count() or 2, 4)),
                        str(FLOW_TCL)], capture_output=True, text=True, env=flow_env(out), cwd=ROOT)
    log = p.stdout + p.stderr
    (out / "flow.log").write_text(log)
    if p.returncode or not (out / "flow_summary.txt").exists():
        raise RuntimeError(f"OpenROAD flow failed (exit {p.returncode}); see {out}/flow.log:\n{log[-2500:]}")
    return log


def drt_violations(log):
    """The detailed router's last 'Number of violations' (None if it printed none)."""
    v = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    return int(v[-1]) if v else None


def drt_iterations(log):
    """How many iterations the detailed router ran: its 'Start <n>th ... iteration.' lines."""
    return len(re.findall(r"DRT-0195\]\s+Start \d+\w* [\w ]*iteration\.", log))


# Pin access is read with `openroad -python` from the routed ODB. Why not simpler:
# dbMPin.getPinAccess() returns std::vector<std::vector<dbAccessPoint*>> (one list per
# pin-access class, i.e. per master/orientation/track-offset combination the router saw)
# and dbITerm.getAccessPoints() a std::map<dbMPin*, vector<...>>; neither SWIG wrapper
# (Python or Tcl) converts them, both hand back an opaque pointer, and getPrefAccessPoints()
# gives only the one preferred point. The access points themselves are all reachable,
# wrapped, through dbBlock.getAccessPoints(). So we read the two std::vector levels with
# ctypes (libstdc++ layout: begin, end, capacity pointers) and resolve every element
# pointer against the wrapped block access points by address: an element that is not a
# known dbAccessPoint stops the script, so a layout change cannot pass silently. Each
# instance's list is the class getPinAccessIdx() names. The point of an access point is
# relative to the instance's placed lower-left corner. The router's own grid type
# (dbAccessType) is not wrapped either, so on-grid is decided here from the block's track
# grids: x on a Metal2 track and y on a Metal1 track (tracks.info).
PA_SCRIPT = r'''
import ctypes, json, os, sys
from openroad import Design, Tech
tech_ = Tech()      # keep a reference: Design(Tech()) lets the Tech be freed (segfault in readDb)
d = Design(tech_)
d.readDb(os.environ["UBM_ODB"])
b = d.getBlock()
tech = b.getDb().getTech()
P = ctypes.c_void_p

def vec(addr):
    return (P.from_address(addr).value or 0, P.from_address(addr + 8).value or 0)

def classes(mpin):
    ob, oe = vec(int(mpin.getPinAccess()))
    return [[P.from_address(ib + 8 * j).value for j in range((ie - ib) // 8)]
            for ib, ie in (vec(ob + 24 * k) for k in range((oe - ob) // 24))]

known = {int(ap.this): ap for ap in b.getAccessPoints()}
gx = set(b.findTrackGrid(tech.findLayer("Metal2")).getGridX())
gy = set(b.findTrackGrid(tech.findLayer("Metal1")).getGridY())
rows = []
for inst in b.getInsts():
    m = inst.getMaster().getName()
    if not m.startswith(os.environ.get("UBM_PREFIX", "ubm_")):
        continue
    lx, ly = inst.getLocation()
    idx = inst.getPinAccessIdx()
    for it in inst.getITerms():
        mt = it.getMTerm()
        if mt.getSigType() not in ("SIGNAL", "CLOCK"):     # dynamic cells: USE CLOCK pins
            continue
        bb = it.getBBox()
        n = on = 0
        pts = []
        for mp in mt.getMPins():
            cl = classes(mp)
            for a in (cl[idx] if 0 <= idx < len(cl) else []):
                if a not in known:
                    sys.exit(f"pin access: {inst.getName()}/{mt.getName()}: element {a:#x} is no dbAccessPoint")
                x, y = known[a].getPoint()
                X, Y = lx + x, ly + y
                if not (bb.xMin() <= X <= bb.xMax() and bb.yMin() <= Y <= bb.yMax()):
                    sys.exit(f"pin access: {inst.getName()}/{mt.getName()}: point {X},{Y} outside the pin")
                n += 1
                on += (X in gx and Y in gy)
                pts.append([X, Y, X in gx and Y in gy, known[a].getLayer().getName()])
        rows.append(dict(inst=inst.getName(), master=m, pin=mt.getName(), orient=inst.getOrient(),
                         aps=n, ongrid=on, points=pts))
json.dump(rows, open(os.environ["UBM_PA_OUT"], "w"), indent=1)
print("PINACCESS rows", len(rows))
'''


def pin_access(out=OUT):
    """[{inst, master, pin, orient, aps, ongrid, points}] for every signal and clock pin of our instances."""
    script = out / "pin_access.py"
    script.write_text(PA_SCRIPT)
    env = _env(out)
    env.update(UBM_ODB=str(out / f"{TOP}.odb"), UBM_PA_OUT=str(out / "pin_access.json"))
    p = subprocess.run(["openroad", "-python", "-exit", str(script)], capture_output=True, text=True, env=env)
    (out / "pin_access.log").write_text(p.stdout + p.stderr)
    if p.returncode or "PINACCESS rows" not in p.stdout:
        raise RuntimeError(f"pin access read failed; see {out}/pin_access.log:\n{(p.stdout + p.stderr)[-1500:]}")
    return json.loads((out / "pin_access.json").read_text())


def pin_access_min(rows):
    """{(master, pin): (min aps, min on-grid, instances)} over all instances."""
    agg = {}
    for r in rows:
        k = (r["master"], r["pin"])
        a, o, n = agg.get(k, (10 ** 9, 10 ** 9, 0))
        agg[k] = (min(a, r["aps"]), min(o, r["ongrid"]), n + 1)
    return agg


def pin_access_failures(agg, need=2):
    return [f"{m}/{p}: {o} on-grid access point(s) (< {need})" for (m, p), (a, o, n) in sorted(agg.items()) if o < need]


# ---------------------------------------------------------------- rows

def _def_followpins(def_text):
    """{net: [(y, x0, x1)]} of the Metal1 FOLLOWPIN rails in a DEF's SPECIALNETS."""
    out = {}
    sect = def_text[def_text.index("SPECIALNETS"):def_text.index("END SPECIALNETS")]
    for net in re.finditer(r"^\s*-\s+(\S+)(.*?);\s*$", sect, re.S | re.M):
        for seg in re.finditer(r"Metal1 (\d+) \+ SHAPE FOLLOWPIN \( (-?\d+) (-?\d+) \) \( (\S+) (\S+) \)", net.group(2)):
            w, x0, y, x1 = int(seg.group(1)), int(seg.group(2)), int(seg.group(3)), seg.group(4)
            x1 = x0 if x1 == "*" else int(x1)
            out.setdefault(net.group(1), []).append((y, min(x0, x1), max(x0, x1)))
    return out


def _place(path):
    rows, insts = [], []
    for line in Path(path).read_text().splitlines():
        f = line.split()
        if f[0] == "ROW":
            rows.append(dict(name=f[1], site=f[2], x=int(f[3]), y=int(f[4]), orient=f[5]))
        elif f[0] == "INST":
            i = dict(name=f[1], master=f[2], x=int(f[3]), y=int(f[4]), orient=f[5], w=int(f[6]), h=int(f[7]))
            # x, y is the transform origin: a mirrored axis puts it on the far edge of the cell
            i["left"] = i["x"] - i["w"] if i["orient"] in ("MY", "R180") else i["x"]
            i["bottom"] = i["y"] - i["h"] if i["orient"] in ("MX", "R180") else i["y"]
            insts.append(i)
    return rows, insts


def _supply_ys(master, lef_pins, dbu=1000):
    """{net: [y centre of each rail, relative to the unplaced cell's bottom]} from the LEF: the
    supply shapes at the cell's left edge (the abutting rails; a VDD bypass round an HBT is not one)."""
    out = {}
    for net in table.SUPPLIES:
        for x0, y0, x1, y1 in lef_pins[master][net]:
            if x0 == 0:
                out.setdefault(net, []).append(int(round((y0 + y1) / 2 * dbu)))
    return out


def hbt_zone_lines():
    """'master x0 y0 x1 y1' (nm, unplaced cell) of the middle-rail band over every HBT zone of
    our built cells, as the generator places the zones (build.hbt_zones): block/flow.tcl keeps
    the Metal1 followpins off these."""
    from .build import hbt_zones
    from .template import Template
    t = Template()
    H, hw = round(t.height * 1000), round(t.row.rail_hw * 1000)
    return [f"{c.name} {x0} {H // 2 - hw} {x1} {H // 2 + hw}" for c in table.cells() for _, x0, x1 in hbt_zones(c.name)]


def write_hbt_zones(out=OUT):
    p = out / "hbt_zones.txt"
    p.write_text("".join(l + "\n" for l in hbt_zone_lines()))
    return p


def _placed_zones(i):
    """[(x0, x1)] of an instance's HBT zones in block coordinates."""
    from .build import hbt_zones
    flip, left = i["orient"] in ("MY", "R180"), i["left"]
    return sorted((left + i["w"] - x1, left + i["w"] - x0) if flip else (left + x0, left + x1)
                  for _, x0, x1 in hbt_zones(i["master"]))


def _covered(segs, a, b):
    """Is [a, b] inside the union of the [x0, x1] segments?"""
    x = a
    for s0, s1 in sorted(segs):
        if s0 <= x:
            x = max(x, s1)
    return x >= b


def rows_problems(out=OUT, placement=None):
    """[] when every one of our instances sits on an even kit row (an R0 CoreSite row at its
    bottom) and its rails land on the PDN's Metal1 followpins: VSS rails (both outer edges
    of the cell after its orientation) on VSS followpins, VDD on a VDD followpin.
    A cell with HBT zones: no followpin of any net crosses a zone at the middle rail, and the
    VDD followpin covers the rest of the cell's middle rail."""
    from . import lef as lefmod
    rows, insts = _place(placement or out / "placement.txt")
    lefpins = lefmod.parse((ROOT / "views" / "ubmanch.lef").read_text())
    rails = _def_followpins((out / f"{TOP}.def").read_text())
    core = [r for r in rows if r["site"] == "CoreSite"]
    y0 = min(r["y"] for r in core)
    kit_h = int(round(kit.core_site()[1] * 1000))
    orient_at = {r["y"]: r["orient"] for r in core}
    bad = []
    ours = [i for i in insts if i["master"].startswith("ubm_")]
    if not ours:
        bad.append("no instance of ours in the block")
    for i in ours:
        k, rem = divmod(i["bottom"] - y0, kit_h)
        if rem or k % 2 or orient_at.get(i["bottom"]) != "R0":
            bad.append(f"{i['name']} ({i['master']}) at y={i['bottom']}: not on an even (R0) kit row (row {k}, rem {rem})")
            continue
        H = i["h"]
        flipped = i["orient"] in ("MX", "R180")       # upside down
        left, bottom = i["left"], i["bottom"]
        zones = _placed_zones(i)
        for net, ys in _supply_ys(i["master"], lefpins).items():
            for y in ys:
                yy = bottom + (H - y if flipped else y)
                segs = [(rx0, rx1) for ry, rx0, rx1 in rails.get(net, []) if ry == yy]
                need, a = [], left
                for z0, z1 in (zones if y == H // 2 else []):
                    need.append((a, z0))
                    a = z1
                need.append((a, left + i["w"]))
                if not all(_covered(segs, p, q) for p, q in need if q > p):
                    bad.append(f"{i['name']} ({i['master']} {i['orient']}): {net} rail at y={yy} is not on a {net} followpin")
        mid = bottom + H // 2
        for z0, z1 in zones:
            for net, segs in rails.items():
                for ry, rx0, rx1 in segs:
                    if ry == mid and rx0 < z1 and z0 < rx1:
                        bad.append(f"{i['name']} ({i['master']} {i['orient']}): {net} followpin {rx0}..{rx1} at "
                                   f"y={ry} crosses the HBT zone {z0}..{z1}")
        if bottom + H not in {y for y, _, _ in rails.get("VSS", [])} or bottom not in {y for y, _, _ in rails.get("VSS", [])}:
            bad.append(f"{i['name']}: outer edges y={bottom},{bottom + H} are not both VSS rails")
    return bad


def counts(out=OUT):
    _, insts = _place(out / "placement.txt")
    ours = [i for i in insts if i["master"].startswith("ubm_")]
    fill = [i for i in insts if re.match(r"sg13g2_(fill|decap)", i["master"])]
    kitc = [i for i in insts if i["master"].startswith("sg13g2_") and i not in fill]
    by = lambda L: dict(sorted({m: sum(1 for i in L if i["master"] == m) for m in {i["master"] for i in L}}.items()))
    area = lambda L: sum(i["w"] * i["h"] for i in L) / 1e6
    return dict(ours=len(ours), kit=len(kitc), fill=len(fill), placed=len(insts) - len(fill),
                ours_by_master=by(ours), kit_by_master=by(kitc),
                orient_ours=by([dict(master=i["orient"]) for i in ours]),
                area_ours_um2=round(area(ours), 2), area_kit_um2=round(area(kitc), 2))


# ---------------------------------------------------------------- GDS, CDL, DRC, LVS

def gds(out=OUT):
    """The routed DEF as GDS: kit cells from the kit GDS, ours from build/gds/ubmanch.gds
    (the LEF/DEF reader swaps every macro for the layout cell of the same name)."""
    import klayout.db as db
    from .build import GDS
    kitgds = kit.kit_file(kit.STD_GDS)
    ours = GDS / "ubmanch.gds"
    if not ours.exists():
        raise RuntimeError(f"{ours} missing: run make cells")
    macros = []
    for g in (kitgds, ours):
        ly = db.Layout()
        ly.read(str(g))
        macros.append(ly)
    opt = db.LoadLayoutOptions()
    c = opt.lefdef_config
    c.map_file = str(kit.kit_file("libs.tech/klayout/tech/sg13g2.map"))
    std = kit.kit_dir() / "libs.ref/sg13g2_stdcell/lef"
    c.lef_files = [str(std / "sg13g2_tech.lef"), str(std / "sg13g2_stdcell.lef"), str(ROOT / "views" / "ubmanch.lef")]
    c.read_lef_with_def = False
    c.macro_resolution_mode = 2          # macros always from the given layouts, never from LEF geometry
    c.macro_layouts = macros
    c.produce_cell_outlines = False
    c.produce_instance_names = False
    ly = db.Layout()
    ly.read(str(out / f"{TOP}.def"), opt)
    top = ly.cell(TOP)
    missing = sorted({ly.cell(i.cell_index).name for i in top.each_inst()
                      if ly.cell(i.cell_index).bbox().empty()})
    if missing:
        raise RuntimeError(f"merged GDS: empty cells {missing} (not in the kit or our GDS)")
    path = out / f"{TOP}.gds"
    ly.write(str(path))
    return path


def _subckt_ports(text):
    """{subckt: [ports]} of a CDL text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.SUBCKT\s+(\S+)\s+([^\n]*)", text, re.M | re.I)}


def _verilog_insts(text):
    """(ports, [(master, inst, {pin: net})]) of a flat structural Verilog module."""
    text = re.sub(r"//[^\n]*", "", text)
    body = text[text.index("module"):text.index("endmodule")]
    head = re.match(r"module\s+\S+\s*\((.*?)\);", body, re.S)
    ports = [p.strip() for p in head.group(1).split(",")]
    insts = []
    for m in re.finditer(r"^\s*(\w+)\s+(\\?\S+)\s*\((\s*\..*?)\);", body[head.end():], re.S | re.M):
        conns = dict((a, b.strip()) for a, b in re.findall(r"\.(\w+)\s*\(([^()]*)\)", m.group(3)))
        insts.append((m.group(1), m.group(2), conns))
    return ports, insts


def cdl(out=OUT):
    """CDL of the routed netlist (with power pins) plus our hand CDL and the kit CDL."""
    kit_text = kit.kit_file(kit.STD_CDL).read_text()
    ours_text = "\n".join(c.cdl.read_text() for c in table.cells())
    sub = {**_subckt_ports(kit_text), **_subckt_ports(ours_text)}
    ports, insts = _verilog_insts((out / f"{TOP}_routed.v").read_text())
    L = [f"* {TOP}: from {TOP}_routed.v by ubmanch/block.py", f".SUBCKT {TOP} {' '.join(ports)}"]
    n = 0
    for master, inst, conns in insts:
        if master not in sub:
            raise RuntimeError(f"cdl: no subcircuit for {master} ({inst})")
        nets = []
        for p in sub[master]:
            net = conns.get(p, "")
            if not net:
                net = f"nc_{inst}_{p}"      # an open pin: a net of its own
            nets.append(net)
        L.append(f"X{inst} {' '.join(nets)} {master}")
        n += 1
    L += [".ENDS", "", ours_text, kit_text]
    path = out / f"{TOP}.cdl"
    path.write_text("\n".join(L))
    return path


# ---------------------------------------------------------------- timing

def timing(out=OUT, group=None, tag=""):
    """{corner: {'slack', 'group', 'start', 'end', 'path'}} of the worst path per corner
    (of one path group if `group`; from timing_<tag>_<corner>.txt if `tag`)."""
    res = {}
    for corner in CORNERS:
        text = (out / f"timing_{tag + '_' if tag else ''}{corner}.txt").read_text()
        best = None
        for blk in re.split(r"\n(?=Startpoint:)", text):
            m = re.search(r"(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", blk)
            if not m:
                continue
            s = float(m.group(1))
            if group and f"Path Group: {group}\n" not in blk:
                continue
            if best is None or s < best["slack"]:
                arr = re.search(r"([\d.]+)\s+data arrival time", blk)
                best = dict(slack=s, status=m.group(2), group=re.search(r"Path Group: (\S+)", blk).group(1),
                            arrival=float(arr.group(1)) if arr else None,
                            our_stages=len(re.findall(r"/Y \(ubm_\w+\)", blk)),
                            dyn_arcs=len(re.findall(r"/(?:CLK|CLKB) \(ubm_(?:[db][np]_|carry4_)\w+\)", blk)),
                            start=re.search(r"Startpoint: ([^\n]*)", blk).group(1).strip(),
                            end=re.search(r"Endpoint: ([^\n]*)", blk).group(1).strip(), path=blk.strip())
        res[corner] = best
    return res


def untimed_masters(masters, corners):
    """Masters of ours without a Liberty cell in every corner the flow read."""
    have = None
    for c in CORNERS:
        f = ROOT / OUR_LIB[c]
        names = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", f.read_text(), re.M)) if c in corners and f.exists() else set()
        have = names if have is None else have & names
    return sorted(m for m in masters if m not in have)


# ---------------------------------------------------------------- reports

def _pin_access_md(agg, summary):
    L = ["# Pin access in block carry16", "",
         "Written by `make block` (ubmanch/block.py) from the routed `build/block/carry16.odb`.",
         "For every master of ours and every signal pin: the access points OpenROAD's router",
         "found, and how many of them are on-grid (x on a Metal2 track, y on a Metal1 track of",
         "tracks.info), each the minimum over all instances of that master in the block.",
         "The check fails when any pin has fewer than 2 on-grid points.", "",
         "| master | pin | instances | min access points | min on-grid |", "|---|---|---:|---:|---:|"]
    for (m, p), (a, o, n) in sorted(agg.items()):
        L.append(f"| {m} | {p} | {n} | {a} | {o} |")
    fails = pin_access_failures(agg)
    L += ["", f"Orientations of our instances: {summary['counts']['orient_ours']}.", "",
          "Verdict: " + ("every pin has at least 2 on-grid access points." if not fails else
                         "FAIL: " + "; ".join(fails)), ""]
    return "\n".join(L)


DYN_PATHS = {"static": "static chain, worst path through u_st15/Y (all 16 mirror stages)",
             "dyn": "NORA chain, worst path through u_dy7/Y (bit 8 of the discrete N/P stages)",
             "wide": "wide gate, worst path through u_wp8/Y (dp_nor8 group propagate)",
             "slices": "NORA slices, worst path through u_ds1/CO (bit 16: the discrete stages, then two ubm_carry4_dyn)",
             "bi": "BiCMOS chain, worst path through u_bi7/Y (bit 8 of the discrete bn/bp stages)",
             "biwide": "BiCMOS wide gate, worst path through u_bwp8/Y (bp_nor8 group propagate)",
             "bislices": "BiCMOS slices, worst path through u_bs1/CO (bit 16: the discrete stages, then two "
                         "ubm_carry4_bi)"}


def _timing_md(tim, clk, summary, dyn=None):
    ours = summary["our_libs"]
    L = ["# Block carry16: worst paths (OpenSTA in OpenROAD)", "",
         f"Clock `{summary['sdc']['clock']}` {summary['period_ns']} ns, ideal (no clock tree), input/output delay "
         f"{summary['sdc']['input_delay_ns']}/{summary['sdc']['output_delay_ns']} ns (spec/ubmanch.toml [sdc]), "
         f"parasitics estimated from global routing (ORFS {wirerc.PLATFORM} {wire_rc_file().name}, "
         "spec [block] wire_rc, one set for both corners).",
         "Kit cells: sg13g2_stdcell typ 1.20 V 25 C and slow 1.08 V 125 C Liberty.", ""]
    if set(ours) >= {"typ", "slow"}:
        L.append("Our cells: views/ubmanch_typ.lib and views/ubmanch_slow.lib.")
    else:
        have = ", ".join(f"views/ubmanch_{c}.lib" for c in ours) or "none"
        L += [f"**Our cells have no Liberty for both corners yet** (views/ubmanch_typ.lib, views/ubmanch_slow.lib; "
              f"found: {have}). Where it is missing OpenSTA "
              "treats the ubm_* instances as black boxes: no timing arc runs through the carry chain, "
              "so the paths below are the kit-only paths (flop to flop through inv/buf, reset recovery, "
              "flop to output). The chain delay is not in these numbers."]
    untimed = summary.get("untimed", [])
    if untimed:
        L += ["", "**Not timed: these masters of ours have no Liberty cell yet.** They are in the "
              "block but not in views/ubmanch_typ.lib / views/ubmanch_slow.lib, so OpenSTA sees them as "
              "black boxes (LEF only, no arcs): " + ", ".join(f"`{m}`" for m in untimed) + ". "
              "Arcs from the input flops stop at them, so the output flops behind them get no timed path. "
              "Those parts are checked functionally only: precharge while clk is high, evaluate while "
              "clk is low, capture by the output flops on the rising edge (ubmanch/block.py testbench)."]
    L.append("")
    L += ["| corner | worst slack (ns) | path group | from | to | worst clk-group slack (ns) | its arrival (ns) | ubm stages on it |",
          "|---|---:|---|---|---|---:|---:|---:|"]
    for corner, w in tim.items():
        c = clk.get(corner)
        L.append(f"| {corner} | {w['slack']:.3f} ({w['status']}) | {w['group']} | {w['start']} | {w['end']} | "
                 f"{c['slack']:.3f} | {c['arrival']:.3f} | {c['our_stages']} |" if w and c else f"| {corner} | none | | | | | | |")
    L.append("")
    for corner, w in tim.items():
        L += [f"## {corner}", ""]
        if w is None:
            L += ["no constrained path reported", ""]
            continue
        L += ["Worst path:", "", "```", w["path"], "```", ""]
        if clk.get(corner) and clk[corner]["path"] != w["path"]:
            L += ["Worst register/port path (group clk):", "", "```", clk[corner]["path"], "```", ""]
        for tag, what in DYN_PATHS.items():
            d = (dyn or {}).get(tag, {}).get(corner)
            L += [f"{what[0].upper()}{what[1:]}" + ("." if tag == "static" else
                  ": the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the "
                  "clock arcs, the data through the evaluate-only data arcs."), ""]
            L += ["```", d["path"], "```", ""] if d else ["no path reported", ""]
    return "\n".join(L)


def run(out=OUT, reports=REPORTS, checks=True, lock=True):
    """Every step; returns the summary dict (also written to out/summary.json).
    Holds build/.block.lock so `make block` and test sessions never share a run folder
    (callers that already hold it pass lock=False). runtime_s is information only: no
    verdict reads it (limits are counts, limit_problems)."""
    if lock:
        import fcntl
        out.parent.mkdir(parents=True, exist_ok=True)
        with open(out.parent / ".block.lock", "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            return run(out, reports, checks, lock=False)
    t_all = time.time()
    out.mkdir(parents=True, exist_ok=True)
    for f in ("flow_summary.txt", f"{TOP}.odb", f"{TOP}.def", f"{TOP}.gds", "summary.json", f"{TOP}.sdc",
              "applied.sdc", "wire_rc.txt"):
        (out / f).unlink(missing_ok=True)
    S = {"runtime_s": {}, "sdc": dict(specmod.SPEC["sdc"])}

    def step(name, fn, *a):
        t = time.time()
        r = fn(*a)
        S["runtime_s"][name] = round(time.time() - t, 1)
        print(f"[block] {name:10s} {S['runtime_s'][name]:6.1f} s", flush=True)
        return r

    n, err, _ = step("simulate", simulate, out, 200, None, True)
    S["sim"] = dict(vectors=n, errors=sum(err.values()), **err)
    S["masters"] = used_masters((out / f"{TOP}.v").read_text())
    S["npcheck"] = npcheck_netlist(out / f"{TOP}.v")
    write_hbt_zones(out)
    log = step("openroad", flow, out)
    S["drt_violations"] = drt_violations(log)
    S["drt_iterations"] = drt_iterations(log)
    S["check_placement"] = [l for l in log.splitlines() if re.search(r"DPL-03(1[1-5])", l)]
    m = re.search(r"UBM hbt_zones (\d+) pdn_shapes_cut (\d+)", log)
    S["hbt_zones"], S["hbt_pdn_shapes_cut"] = (int(m.group(1)), int(m.group(2))) if m else (None, None)
    S["stages_s"] = dict(l.split() for l in (out / "stages.txt").read_text().splitlines())
    fs = dict(l.split(None, 1) if len(l.split()) > 1 else (l.strip(), "") for l in (out / "flow_summary.txt").read_text().splitlines())
    S["die_um"] = [float(v) for v in fs["die_um"].split()]
    S["core_um"] = [float(v) for v in fs["core_um"].split()]
    S["our_libs"] = fs.get("our_libs", "").split()
    S["libs_read"] = fs.get("libs_read", "").split()
    S["untimed"] = untimed_masters(S["masters"], S["our_libs"])
    D = Design()
    applied = sdc.parse((out / "applied.sdc").read_text())
    S["sdc_mismatches"] = sdc.mismatches(applied, inputs=D.data_inputs, outputs=[p for p, _ in D.outs])
    S["period_ns"] = applied["clocks"].get(S["sdc"]["clock"], {}).get("period")
    S["wire_rc_mismatches"] = wirerc.mismatches(wirerc.report((out / "wire_rc.txt").read_text()))
    S["counts"] = counts(out)
    S["instances"] = S["counts"]["placed"]
    S["npcheck_routed"] = npcheck_netlist(out / f"{TOP}_routed.v")
    S["rows_problems"] = rows_problems(out)
    pa = step("pinaccess", pin_access, out)
    agg = pin_access_min(pa)
    S["pin_access"] = {f"{m}/{p}": dict(min_aps=a, min_ongrid=o, instances=k) for (m, p), (a, o, k) in agg.items()}
    S["pin_access_failures"] = pin_access_failures(agg)
    S["timing"] = {c: (dict((k, v) for k, v in w.items() if k != "path") if w else None) for c, w in timing(out).items()}
    S["timing_clk"] = {c: (dict((k, v) for k, v in w.items() if k != "path") if w else None)
                       for c, w in timing(out, "clk").items()}
    for tag in DYN_PATHS:
        S[f"timing_{tag}"] = {c: (dict((k, v) for k, v in w.items() if k != "path") if w else None)
                              for c, w in timing(out, tag=tag).items()}
    g = step("gds", gds, out)
    c = step("cdl", cdl, out)
    S["drc_runs"] = 0
    if checks:
        from . import lvs
        d = step("drc", _drc_retry, g, out / "drc", S)
        S["drc"] = dict(d)
        ok, why = step("lvs", lvs.run, g, c, TOP, out / "lvs")
        S["lvs"] = dict(ok=ok, why=why)
    S["runtime_s"]["total"] = round(time.time() - t_all, 1)
    if reports:
        reports.mkdir(parents=True, exist_ok=True)
        (reports / "pin_access.md").write_text(_pin_access_md(agg, S))
        (reports / "block_timing.md").write_text(_timing_md(timing(out), timing(out, "clk"), S,
                                                             {t: timing(out, tag=t) for t in DYN_PATHS}))
    (out / "summary.json").write_text(json.dumps(S, indent=1))
    return S


def _drc_retry(g, run_dir, S, s=None, run_drc=None):
    """Kit DRC, run again when KLayout crashes (it segfaulted once in the maximal deck, 8 threads,
    and passed on the same GDS after), up to spec [block] max_drc_runs runs in all, counted in
    S['drc_runs']. A crash is no verdict; a crash on the last allowed run raises.
    `run_drc(gds, top, run_dir)` stands in for drc.run in the tests."""
    import shutil
    from . import drc
    run_drc = run_drc or drc.run
    limit = int((s or specmod.SPEC)["block"]["max_drc_runs"])
    S["drc_runs"] = 0
    while True:
        S["drc_runs"] += 1
        try:
            return run_drc(g, TOP, run_dir)
        except RuntimeError as e:
            if S["drc_runs"] >= limit:
                raise
            # keep the crashed run for a look (drc.run clears its run dir), then try again
            keep = Path(f"{run_dir}_crash{S['drc_runs']}")
            shutil.rmtree(keep, ignore_errors=True)
            if Path(run_dir).exists():
                Path(run_dir).rename(keep)
            S.setdefault("drc_retried", []).append(f"{e} (crashed run kept in {keep})")


def limit_problems(S, s=None):
    """[] when the run stayed within the count limits of spec [block]: placed instances besides
    fill, detailed-route iterations, kit DRC runs (a count above its limit, or no count, fails)."""
    b = (s or specmod.SPEC)["block"]
    bad = []
    for key, lim in (("instances", "max_instances"), ("drt_iterations", "max_drt_iterations"),
                     ("drc_runs", "max_drc_runs")):
        n = S.get(key)
        if not isinstance(n, int):
            bad.append(f"{key}: not counted ({n!r})")
        elif n > int(b[lim]):
            bad.append(f"{key} {n} > {lim} {b[lim]}")
    return bad


def route_problems(S, s=None):
    """[] when the detailed router's last violation count is within spec [block] max_route_violations."""
    v, lim = S.get("drt_violations"), int((s or specmod.SPEC)["block"]["max_route_violations"])
    if not isinstance(v, int):
        return [f"detailed route: no violation count in the log ({v!r})"]
    return [f"detailed route: {v} violations (> {lim})"] if v > lim else []


def verdict(S, s=None):
    """[] when the block passes every check of issues #5 and #11."""
    bad = []
    if S["sim"]["errors"] or S["sim"]["vectors"] < 100:
        bad.append(f"simulation: {S['sim']}")
    for k in ("npcheck", "npcheck_routed"):
        if S.get(k, "missing") is not None:
            bad.append(f"N/P checker ({k}): {S.get(k, 'not run')}")
    bad += route_problems(S, s)
    if any(not re.search(r"Found 0 ", l) for l in S["check_placement"]) or not S["check_placement"]:
        bad.append("check_placement: " + "; ".join(S["check_placement"]))
    bad += S["rows_problems"] + S["pin_access_failures"]
    bad += [f"SDC applied vs spec: {m}" for m in S.get("sdc_mismatches", ["not compared"])]
    bad += [f"wire RC in force vs spec: {m}" for m in S.get("wire_rc_mismatches", ["not compared"])]
    bad += limit_problems(S, s)
    if "drc" in S and S["drc"]:
        bad.append(f"kit DRC: {S['drc']}")
    if "lvs" in S and not S["lvs"]["ok"]:
        bad.append(f"kit LVS: {S['lvs']['why']}")
    return bad


def main(argv):
    if "--for-tests" in argv:
        # `make test` runs the flow here, before pytest, so no test worker waits on the lock
        # behind it; the tests read this run by its stamp.
        S = run(OUT, reports=OUT / "reports")
        (OUT / "summary.run_id").write_text(os.environ["UBM_BLOCK_RUN"])
        print(f"[block] for the tests: {len(verdict(S))} problem(s), {S['instances']} instances, "
              f"{S['drt_iterations']} router iterations, {S['drc_runs']} DRC run(s)")
        return 0                     # the verdict is the tests' to give
    S = run(checks="--no-checks" not in argv)
    c = S["counts"]
    print(f"[block] die {S['die_um'][0]} x {S['die_um'][1]} um, ours {c['ours']} {c['ours_by_master']}, "
          f"kit {c['kit']} {c['kit_by_master']}, fill {c['fill']}")
    print(f"[block] DRC {S.get('drc')}, LVS {S.get('lvs')}, timing " +
          ", ".join(f"{k} {v['slack'] if v else None}" for k, v in S["timing"].items()))
    bad = verdict(S)
    for b in bad:
        print(f"[block] FAIL {b}")
    print(f"[block] {'PASS' if not bad else 'FAIL'} in {S['runtime_s']['total']} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

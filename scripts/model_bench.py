#!/usr/bin/env python3
"""Characterise the real-number model from block simulations and hold it to one whole-macro read."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy

import make_benches
import measure
import model_figures
import pattern
from make_benches import Access, Deck, EDGE, INPUT_OHMS, RAMP, ROW_OHMS, SUBSTRATE_FARADS, SUBSTRATE_OHMS
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORDS, BITS = 16, 16
PERIOD = 6e-9
FAR, NEAR = 15, 0
FAR_WORD, NEAR_WORD = make_benches.checkerboard(FAR, True), make_benches.checkerboard(NEAR, True)

# Offsets of the cell simulations: none, then each row-ground and substrate step
STEP = 0.1
OFFSETS = ((0.0, 0.0), (STEP, 0.0), (-STEP, 0.0), (0.0, STEP), (0.0, -STEP))
CODES = ("00", "01", "10", "11")

# Cell deck timing: currents read once settled, then a slow fall on the detector's input
SETTLED, TRIP_START, TRIP_RAMP = 3e-9, 3e-9, 50e-9

# Bitline level of the cell that shows the current's droop as its bitline falls
DROOP_FALL = 0.5

# Replica tables, as the model reads them: the strap from 0 V and RBL from 0.4 V
STRAP_POINTS, STRAP_STEP = 13, 0.05
LINE_POINTS, LINE_FIRST, LINE_STEP = 6, 0.4, 0.2

# Detector on two fast falls, for its delay against the fall rate (V/s)
FAST_FALLS = (2e9, 8e9)

# Write deck: a short clock high phase, so that the control re-arms as soon as it is ready,
# and the margin below VDD within which the bitlines and RBL count as precharged
CLOCK_HIGH, READY_MARGIN, WRITE_FRACTION = 1e-9, 0.05, 0.9

# Sense deck: static splits of each polarity, in volts, settled before an 80 ps SAE edge
SPLITS = (0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 8e-3, 10e-3, 12e-3, 15e-3, 20e-3, 25e-3, 30e-3, 40e-3,
          50e-3, 60e-3, 80e-3, 100e-3)
SENSE_TIME, SENSE_EDGE, SENSE_RAMP = 1.5e-9, 80e-12, 0.5e-9

# Load deck timing: a bitline dip and then a replica line dip to the trip, both while idle
DIP_START, DIP_TIME, DIP_VOLTS = 7.0e-9, 0.5e-9, 0.2
REPLICA_DIP_START = 8.6e-9

# Codes read on the whole macro, and the end of a short read after its clock edge
READ_CODES = {"01": 2, "00": 4, "10": 8}
SHORT_READ = 3e-9

FAILURE = pattern.FAILURE
MODEL_FILES = ("model/cuatracksram.sv", "model/model_bench.sv")


def macro_lines():
    """Instance lines of the characterisation level, keyed by instance name, with VSS as ground."""
    text = (ROOT / "spice" / "cuatracksram.spice").read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+sram16x16\b.*?$(.*?)^\.ends", text)
    if not body:
        raise MeasureError("spice/cuatracksram.spice defines no sram16x16")
    lines = {}
    for line in body[1].splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            lines[tokens[0]] = ["0" if token == "VSS" else token for token in tokens]
    return lines


def instances(names, renames=None):
    lines, renames = macro_lines(), renames or {}
    text = []
    for name in names:
        if name not in lines:
            raise MeasureError(f"the macro has no instance {name}")
        missing = set(renames.get(name, {})) - set(lines[name])
        if missing:
            raise MeasureError(f"{name} has no node {', '.join(sorted(missing))} to rename")
        tokens = [renames.get(name, {}).get(token, token) for token in lines[name]]
        text.append(" ".join(tokens))
    return text


def select_line(name, drain, gate, source, bulk):
    """The array's replica select device, placed on other nodes."""
    text = (ROOT / "spice" / "array.spice").read_text()
    line = re.search(r"(?im)^XSEL0\s+RBL\s+WL0\s+TS0\s+VSUB\s+(.*)$", text)
    if not line:
        raise MeasureError("spice/array.spice has no select XSEL0 from RBL through WL0 to TS0")
    return f"X{name} {drain} {gate} {source} {bulk} {line[1].split('$')[0].strip()}"


def strap_levels():
    return [index * STRAP_STEP for index in range(STRAP_POINTS)]


def line_levels():
    return [LINE_FIRST + index * LINE_STEP for index in range(LINE_POINTS)]


def pwl(points):
    return Deck.pwl(points)


def ramped(value):
    """A source that follows the supply ramp to its value."""
    return pwl([(0, 0), (RAMP, value)])


def header_lines(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"', ""]


def input_sources(deck):
    """Clock and inputs through a driver's impedance, as the whole-macro testbenches drive them."""
    lines = [f"Vclk CLKIN 0 {deck.clock()}", f"Rclk CLKIN CLK {INPUT_OHMS}"]
    inputs = [("EN", lambda a: a.kind in "RW"), ("WE", lambda a: a.kind == "W")]
    inputs += [(f"A{i}", lambda a, i=i: (a.word >> i) & 1) for i in range(4)]
    inputs += [(f"D{i}", lambda a, i=i: a.kind == "W" and (a.data >> i) & 1) for i in range(BITS)]
    for name, value_of in inputs:
        lines += [f"V{name.lower()} {name}IN 0 {deck.logic(value_of)}", f"R{name.lower()} {name}IN {name} {INPUT_OHMS}"]
    return lines


def grounds():
    lines = [f"Rsubstrate VSUB 0 {SUBSTRATE_OHMS}", f"Csubstrate VSUB 0 {SUBSTRATE_FARADS * 1e12:g}p"]
    lines += [f"Rrow{row} VSSR{row} 0 {ROW_OHMS}" for row in range(WORDS)]
    return lines


def ramped_supply():
    """Solver options, the supply ramp, and the substrate and row grounds behind their source impedance."""
    return [".option reltol=5e-4", ".option klu", "", "* Supply ramp", f"Vvdd VDD 0 {ramped('{vdd}')}",
            "", "* Substrate and row grounds through their source impedance"] + grounds()


def ksel_low():
    """KSEL = 00 through the input resistance, k = 4."""
    return ([f"Vksel{bit} KSEL{bit}IN 0 0" for bit in range(2)]
            + [f"Rksel{bit} KSEL{bit}IN KSEL{bit} {INPUT_OHMS}" for bit in range(2)])


def whole_macro(comment, supply):
    """Every block of the macro with the extracted array, Q loaded, and the cells at their power-up state."""
    names = ["Xdatapath", "Xcontrol", "Xrowdec", "Xkdecode", "Xarray", "Xprecharge_replica", "Xdetector"]
    names += [f"X{block}{bit}" for bit in range(BITS) for block in ("senseamp", "precharge", "writedriver")]
    return (["", comment] + instances(names) + [f"Cq{bit} Q{bit} 0 10f" for bit in range(BITS)]
            + ["", "* Power-up state of the cells"] + cell_states("", supply))


def control(save, end, output):
    return ["", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(save),
            make_benches.tran(end), f"wrdata {output} " + " ".join(save), ".endc", ".end", ""]


def cells_deck(header, netlist, supply):
    """Cell and tracking currents at their row ground, tracking strength per KSEL code, detector trip."""
    lines = header_lines("cuatracksram model cells, tracking strength and detector trip", header, netlist)
    lines += [".option reltol=1e-4", "", "* Supply, wordline and a selected TEN line",
              "Vvdd VDD 0 {vdd}", "Vwl WL 0 {vdd}", "Vten TEN 0 {vdd}"]
    save = []

    # Add a bitcell and a tracking cell at each offset
    lines += ["", "* Bitcell and tracking cell at each row-ground and substrate offset, bitlines held high"]
    for case, (row, substrate) in enumerate(OFFSETS):
        lines += [f"Vrow{case} VSSR{case} 0 {row}", f"Vsub{case} VSUB{case} 0 {substrate}",
                  f"Vbl{case} BL{case} 0 {{vdd}}", f"Vblb{case} BLB{case} 0 {{vdd}}",
                  f"Xcell{case} BL{case} BLB{case} WL VDD VSSR{case} VSUB{case} bitcell",
                  f".ic v(xcell{case}.q)=0 v(xcell{case}.qb)={supply}",
                  f"Vts{case} TS{case} 0 {{vdd}}",
                  f"Xtrack{case} TS{case} WL TEN VDD VSSR{case} VSUB{case} trackcell",
                  f".ic v(xtrack{case}.q)=0"]
        save += [f"i(vbl{case})", f"i(vts{case})"]

    # Add a bitcell on a slow wordline ramp, and one with its bitline partly fallen
    lines += ["", "* Bitcell on a slow wordline ramp, and one with BL held below VDD",
              f"Vwlramp WLRAMP 0 {pwl([(0, 0), (TRIP_START, 0), (TRIP_START + TRIP_RAMP, '{vdd}')])}",
              "Vblramp BLRAMP 0 {vdd}", "Vblbramp BLBRAMP 0 {vdd}",
              "Xcellramp BLRAMP BLBRAMP WLRAMP VDD 0 0 bitcell",
              f".ic v(xcellramp.q)=0 v(xcellramp.qb)={supply}",
              f"Vbldroop BLDROOP 0 {{vdd-{DROOP_FALL}}}", "Vblbdroop BLBDROOP 0 {vdd}",
              "Xcelldroop BLDROOP BLBDROOP WL VDD 0 0 bitcell",
              f".ic v(xcelldroop.q)=0 v(xcelldroop.qb)={supply}"]
    save += ["v(wlramp)", "i(vblramp)", "i(vbldroop)"]

    # Add one row of tracking cells behind kdecode for each code
    lines += ["", "* One row of tracking cells on the TEN lines of kdecode at each KSEL code"]
    for code in CODES:
        ksel = [int(code[1]), int(code[0])]
        tens = " ".join(f"TEN{code}_{line}" for line in range(8))
        for bit in range(2):
            lines += [f"Vksel{code}_{bit} KSEL{code}_{bit}IN 0 {'{vdd}' if ksel[bit] else 0}",
                      f"Rksel{code}_{bit} KSEL{code}_{bit}IN KSEL{code}_{bit} {INPUT_OHMS}"]
        lines += [f"Xkdecode{code} KSEL{code}_0 KSEL{code}_1 {tens} VDD 0 0 kdecode",
                  f"Vstrap{code} STRAP{code} 0 {{vdd}}"]
        for line in range(8):
            lines += [f"Xstrength{code}_{line} STRAP{code} WL TEN{code}_{line} VDD 0 0 trackcell",
                      f".ic v(xstrength{code}_{line}.q)=0"]
        save.append(f"i(vstrap{code})")

    # Add the detector on a slow fall and on fast ones
    lines += ["", "* Detector on a slow replica fall and on fast ones, RD high",
              f"Vrbl RBL 0 {pwl([(0, '{vdd}'), (TRIP_START, '{vdd}'), (TRIP_START + TRIP_RAMP, 0)])}",
              "Xdetector RBL VDD SAE DET VDD 0 0 detector"]
    save += ["v(rbl)", "v(det)"]
    for index, rate in enumerate(FAST_FALLS):
        lines += [f"Vrblfast{index} RBLFAST{index} 0 {pwl([(0, '{vdd}'), (TRIP_START, '{vdd}'), (TRIP_START + supply / rate, 0)])}",
                  f"Xdetectorfast{index} RBLFAST{index} VDD SAEFAST{index} DETFAST{index} VDD 0 0 detector"]
        save += [f"v(rblfast{index})", f"v(saefast{index})"]

    # Add a tracking cell and a select at each point of the model's tables
    lines += ["", "* Tracking cell at each strap level, and the select at each strap and RBL level"]
    for column, strap in enumerate(strap_levels()):
        lines += [f"Vgrid{column} GRID{column} 0 {strap:.3f}", f"Vcurve{column} CURVE{column} 0 {strap:.3f}",
                  f"Xcurve{column} CURVE{column} WL TEN VDD 0 0 trackcell", f".ic v(xcurve{column}.q)=0"]
        save.append(f"i(vcurve{column})")
        for row, line in enumerate(line_levels()):
            lines += [f"Vline{row}_{column} LINE{row}_{column} 0 {line:.3f}",
                      select_line(f"select{row}_{column}", f"LINE{row}_{column}", "WL", f"GRID{column}", "0")]
            save.append(f"i(vline{row}_{column})")

    # Add one replica row of each code on the slow wordline ramp, RBL held high
    lines += ["", "* Replica row of each code on the slow wordline ramp, RBL held at VDD"]
    for code in CODES:
        lines += [f"Vreplica{code} REPLICA{code} 0 {{vdd}}",
                  select_line(f"rowselect{code}", f"REPLICA{code}", "WLRAMP", f"RS{code}", "0")]
        for line in range(8):
            lines += [f"Xrow{code}_{line} RS{code} WLRAMP TEN{code}_{line} VDD 0 0 trackcell",
                      f".ic v(xrow{code}_{line}.q)=0"]
        save.append(f"i(vreplica{code})")

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(save),
              f"tran 10p {(TRIP_START + TRIP_RAMP) * 1e9:.3f}n 0 0.1n uic",
              "wrdata cells.txt " + " ".join(save), ".endc", ".end", ""]
    return "\n".join(lines)


def loads_deck(header, netlist, supply, v_trip):
    """Capacitance of BL0 and of RBL with the extracted array, each dipped while the macro is idle."""
    deck = Deck("", [Access("R", FAR, FAR_WORD)], PERIOD)
    lines = header_lines("cuatracksram model bitline loads", header, netlist)
    lines += ramped_supply()
    lines += ["", "* Clock and inputs, idle until the end of the run"] + input_sources(deck)

    # Hold every bitline, BL0 dipping once
    lines += ["", "* Bitlines held high, BL0 dipped"]
    dip = [(0, 0), (RAMP, "{vdd}"), (DIP_START, "{vdd}"), (DIP_START + DIP_TIME, f"{{vdd-{DIP_VOLTS}}}"),
           (DIP_START + 2 * DIP_TIME, f"{{vdd-{DIP_VOLTS}}}"), (DIP_START + 3 * DIP_TIME, "{vdd}")]
    lines.append(f"Vbl0 BL0 0 {pwl(dip)}")
    lines += [f"Vbl{bit} BL{bit} 0 {ramped('{vdd}')}" for bit in range(1, BITS)]
    lines += [f"Vblb{bit} BLB{bit} 0 {ramped('{vdd}')}" for bit in range(BITS)]

    # Dip the replica line to the trip, so that the detector's input swings as it does in a read.
    # DET then rises while idle, which only holds the busy latch reset.
    start = REPLICA_DIP_START
    lines += ["", "* Replica line dipped to the detector's trip",
              f"Vrbl RBL 0 {replica(pwl([(0, 0), (RAMP, '{vdd}'), (start, '{vdd}'), (start + DIP_TIME, f'{v_trip:.4f}'), (start + 2 * DIP_TIME, f'{v_trip:.4f}')]))}",
              "* Tracking cells off",
              "Vten TENOFF 0 0",
              "Vpreboff PREBOFF 0 " + ramped("{vdd}")]

    # Place the blocks, column 0 and the replica line with their precharge held off
    tens = {f"TEN{line}": "TENOFF" for line in range(8)}
    names = ["Xdatapath", "Xcontrol", "Xrowdec", "Xarray", "Xprecharge_replica", "Xdetector", "Xwritedriver0"]
    names += [f"Xsenseamp{bit}" for bit in range(BITS)] + [f"Xprecharge{bit}" for bit in range(BITS)]
    renames = {"Xarray": tens, "Xprecharge0": {"PREB": "PREBOFF"}, "Xprecharge_replica": {"PREBR": "PREBOFF"}}
    lines += ["", "* Blocks"] + instances(names, renames)
    lines += [f"Cq{bit} Q{bit} 0 10f" for bit in range(BITS)]
    lines += ["", "* Power-up state of the cells"] + cell_states("", supply)

    save = ["v(vdd)", "v(clk)", "v(bl0)", "v(rbl)", "i(vbl0)", "i(vrbl)"]
    return "\n".join(lines + control(save, start + 2 * DIP_TIME + 0.1e-9, "loads.txt"))


def replica_deck(header, netlist, supply):
    """Clock to wordline, replica discharge and detector with kdecode at KSEL = 00 and the extracted array."""
    deck = Deck("", [Access("R", FAR, FAR_WORD)], PERIOD)
    clock = deck.clock_time(0)
    lines = header_lines("cuatracksram model wordline, replica and detector delays", header, netlist)
    lines += ramped_supply()
    lines += ["", "* Clock and inputs, KSEL = 00"] + input_sources(deck)
    lines += ksel_low()

    # Hold the bitlines, each low side 100 mV down so that no sense amplifier is balanced
    lines += ["", "* Bitlines held, the low side of the far word 100 mV down"]
    for bit in range(BITS):
        one = (FAR_WORD >> bit) & 1
        high, low = ramped("{vdd}"), ramped("{vdd-0.1}")
        lines += [f"Vbl{bit} BL{bit} 0 {high if one else low}", f"Vblb{bit} BLB{bit} 0 {low if one else high}"]

    lines += whole_macro("* Blocks, the replica line free", supply)

    save = ["v(vdd)", "v(clk)", f"v(wl{FAR})", "v(rbl)", "v(sae)"]
    return "\n".join(lines + control(save, clock + 4e-9, "replica.txt"))


def replica(text):
    """Hold a replica line source low through the supply ramp and let it rise after.

    With the replica line held high from the start, a spurious access at power-up would
    never see DET and the macro would stay busy. Held low, DET keeps the busy latch reset.
    """
    return text.replace(f"pwl(0.0000n 0 {RAMP * 1e9:.4f}n {{vdd}}",
                        f"pwl(0.0000n 0 {RAMP * 1e9:.4f}n 0 {(RAMP + 0.5e-9) * 1e9:.4f}n {{vdd}}", 1)


def cell_states(prefix, supply):
    initial = [make_benches.checkerboard(word, True) for word in range(WORDS)]
    lines = []
    for row in range(WORDS):
        for bit in range(BITS):
            high, low = ("q", "qb") if (initial[row] >> bit) & 1 else ("qb", "q")
            lines.append(f".ic v({prefix}xarray.{make_benches.cell_node(row, bit, high)})=0.3"
                         f" v({prefix}xarray.{make_benches.cell_node(row, bit, low)})=0")
    return lines


def periphery_deck(header, netlist, supply, wordline, bitline_rate, replica_rate):
    """Detector and output delays, the bitlines and replica line falling at their characterised rates."""
    deck = Deck("", [Access("R", FAR, FAR_WORD)], PERIOD)
    clock = deck.clock_time(0)
    start = clock + wordline
    lines = header_lines("cuatracksram model detector and output delays", header, netlist)
    lines += ramped_supply()
    lines += ["", "* Clock and inputs"] + input_sources(deck)

    # Fall from the wordline's rise, as the accessed cells and the tracking cells pull
    def falling(rate):
        return pwl([(0, 0), (RAMP, "{vdd}"), (start, "{vdd}"), (start + supply / rate, 0)])

    lines += ["", f"* Bitlines and replica line falling from the wordline rise at {start * 1e9:.3f} ns"]
    for bit in range(BITS):
        one = (FAR_WORD >> bit) & 1
        lines += [f"Vbl{bit} BL{bit} 0 {ramped('{vdd}') if one else falling(bitline_rate)}",
                  f"Vblb{bit} BLB{bit} 0 {falling(bitline_rate) if one else ramped('{vdd}')}"]
    lines.append(f"Vrbl RBL 0 {replica(falling(replica_rate))}")

    # Place the periphery, with Q last holding the near word
    names = ["Xdatapath", "Xcontrol", "Xrowdec", "Xprecharge_replica", "Xdetector"]
    names += [f"X{block}{bit}" for bit in range(BITS) for block in ("senseamp", "precharge", "writedriver")]
    lines += ["", "* Blocks, the array left out"] + instances(names)
    lines += [f"Cq{bit} Q{bit} 0 10f" for bit in range(BITS)]
    lines += ["", "* Output latches holding the near word"]
    for bit in range(BITS):
        high, low = make_benches.OUTPUT_NODES if (NEAR_WORD >> bit) & 1 else make_benches.OUTPUT_NODES[::-1]
        lines.append(f".ic v(xdatapath.xq{bit}.{high})=0.3 v(xdatapath.xq{bit}.{low})=0")

    save = ["v(vdd)", "v(clk)", "v(rbl)", "v(sae)"] + [f"v(q{bit})" for bit in range(BITS)]
    return "\n".join(lines + control(save, clock + PERIOD, "periphery.txt"))


def write_deck(header, netlist, supply):
    """One cell of the far word written through its write driver and precharged again, KSEL = 00."""
    deck = Deck("", [Access("W", FAR, FAR_WORD ^ 1)], PERIOD)
    clock = deck.clock_time(0)
    lines = header_lines("cuatracksram model write and precharge", header, netlist)
    lines += ramped_supply()

    # Drive the clock high for a short phase only, so that the control re-arms once it is ready
    short = pwl([(0, 0), (clock - EDGE / 2, 0), (clock + EDGE / 2, "{vdd}"), (clock + CLOCK_HIGH - EDGE / 2, "{vdd}"),
                 (clock + CLOCK_HIGH + EDGE / 2, 0)])
    sources = input_sources(deck)
    sources[0] = f"Vclk CLKIN 0 {short}"
    lines += ["", "* Clock with a short high phase, inputs, KSEL = 00"] + sources
    lines += ksel_low()

    # Hold every column but column 0 precharged
    lines += ["", "* Bitlines of columns 1 to 15 held high, column 0 free"]
    for bit in range(1, BITS):
        lines += [f"Vbl{bit} BL{bit} 0 {ramped('{vdd}')}", f"Vblb{bit} BLB{bit} 0 {ramped('{vdd}')}"]

    lines += whole_macro("* Blocks", supply)

    cell = [f"v(xarray.{make_benches.cell_node(FAR, 0, node)})" for node in ("q", "qb")]
    save = ["v(vdd)", "v(clk)", f"v(wl{FAR})", "v(rbl)", "v(bl0)", "v(blb0)", "v(xcontrol.arm)"] + cell
    return "\n".join(lines + control(save, clock + PERIOD, "write.txt"))


def sense_deck(header, netlist, supply, c_bl, t_out):
    """Sense amplifiers on static splits of both polarities, each loaded by its output latch."""
    lines = header_lines("cuatracksram model smallest split at sense enable", header, netlist)
    lines += [".option reltol=1e-4", "", "* Supply and sense enable with an 80 ps edge", "Vvdd VDD 0 {vdd}",
              f"Vsae SAE 0 {pwl([(0, 0), (SENSE_TIME - SENSE_EDGE / 2, 0), (SENSE_TIME + SENSE_EDGE / 2, '{vdd}')])}"]
    save = ["v(vdd)", "v(sae)"]
    for index, split in enumerate(sense_splits()):
        low, lowb = max(-split, 0), max(split, 0)
        lines += ["", f"* Split of {split * 1e3:g} mV, BL above BLB when positive",
                  f"Vbl{index} BLIN{index} 0 {pwl([(0, '{vdd}'), (0.1e-9, '{vdd}'), (0.1e-9 + SENSE_RAMP, f'{{vdd-{low:g}}}')])}",
                  f"Vblb{index} BLBIN{index} 0 {pwl([(0, '{vdd}'), (0.1e-9, '{vdd}'), (0.1e-9 + SENSE_RAMP, f'{{vdd-{lowb:g}}}')])}",
                  f"Rbl{index} BLIN{index} BL{index} 2k", f"Rblb{index} BLBIN{index} BLB{index} 2k",
                  f"Cbl{index} BL{index} 0 {c_bl * 1e15:.3f}f", f"Cblb{index} BLB{index} 0 {c_bl * 1e15:.3f}f",
                  f"Rsae{index} SAE SAE{index} 100",
                  f"Xsense{index} BL{index} BLB{index} SAE{index} OUT{index} OUTB{index} VDD 0 0 senseamp",
                  f"Xlatch{index} LATCH{index} OUT{index} 0 0 sg13_lv_nmos w=0.3u l=0.13u",
                  f"Xlatchp{index} LATCH{index} OUT{index} VDD VDD sg13_lv_pmos w=0.4u l=0.13u",
                  f"Xlatchb{index} LATCHB{index} OUTB{index} 0 0 sg13_lv_nmos w=0.3u l=0.13u",
                  f"Xlatchbp{index} LATCHB{index} OUTB{index} VDD VDD sg13_lv_pmos w=0.4u l=0.13u"]
        save += [f"v(out{index})", f"v(outb{index})"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(save),
              f"tran 5p {(SENSE_TIME + t_out) * 1e9:.3f}n 0 10p", "wrdata sense.txt " + " ".join(save),
              ".endc", ".end", ""]
    return "\n".join(lines)


def sense_splits():
    return list(SPLITS) + [-split for split in SPLITS]


def read_deck(header, netlist, code="00"):
    """The whole macro reading the far word and then the near word, every bit of Q toggling each time.

    At another KSEL code the deck reads the far word only, and stops once SAE has risen.
    """
    ksel = int(code, 2)
    if code == "00":
        deck = Deck("cuatracksram model comparison read", [Access("R", FAR, FAR_WORD), Access("R", NEAR, NEAR_WORD)],
                    PERIOD, steps=False, reltol="5e-4")
        end, output = deck.end(), "read.txt"
    else:
        deck = Deck(f"cuatracksram model comparison read at KSEL = {code}", [Access("R", FAR, FAR_WORD, ksel=ksel)],
                    PERIOD, steps=False, reltol="5e-4")
        end, output = deck.clock_time(0) + SHORT_READ, f"read{code}.txt"
    quantities = ["v(vdd)", "v(clk)"] + [f"v(q{bit})" for bit in range(BITS)]
    inner = [f"v(xdut.wl{FAR})", f"v(xdut.wl{NEAR})", "v(xdut.rbl)", "v(xdut.sae)", "v(xdut.det)"]
    inner += [f"v(xdut.bl{bit})" for bit in range(BITS)] + [f"v(xdut.blb{bit})" for bit in range(BITS)]
    text = deck.text(quantities + inner, [make_benches.tran(end), f"wrdata {output} " + " ".join(quantities + inner)],
                     [make_benches.checkerboard(word, True) for word in range(WORDS)], NEAR_WORD)
    body = text.splitlines()
    kept = [line for line in body[1:]
            if not line.lower().startswith(".include") and not re.match(r"(?i)\.param\s+vdd\s*=", line)]
    lines = header_lines(body[0], header, netlist) + [pattern.top_levels()] + kept
    reads = [(deck.clock_time(index), deck.clock_time(index + 1), access.data)
             for index, access in enumerate(deck.accesses)]
    return "\n".join(lines) + "\n", reads


class Run:
    """One ngspice run in its own folder under the bench's folder."""

    def __init__(self, folder, name, text):
        self.name, self.place = name, folder / name
        self.place.mkdir(exist_ok=True)
        (self.place / "run.sp").write_text(text)
        print(f"starting {name} in {self.place}", flush=True)
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.place,
                                        stdout=open(self.place / "run.log", "w"), stderr=subprocess.STDOUT)

    def waves(self):
        status = self.process.wait()
        log = (self.place / "run.log").read_text(errors="replace")
        problem = FAILURE.search(log)
        if status or problem:
            raise MeasureError(f"{self.name} failed ({problem[0].strip() if problem else f'exit {status}'})")
        print(f"{self.name} ended", flush=True)
        return measure.read_waves(self.place / f"{self.name}.txt")


def cell_figures(waves, supply):
    """Currents, their offset sensitivities, the strength of each code and the detector trip."""
    currents = {}
    for kind, source in (("cell", "vbl"), ("track", "vts")):
        currents[kind] = [model_figures.current_at(waves, f"i({source}{case})", SETTLED) for case in range(len(OFFSETS))]
    figures = {"i_cell": currents["cell"][0], "i_track": currents["track"][0]}
    for kind in ("cell", "track"):
        nominal, row_plus, row_minus, sub_plus, sub_minus = currents[kind]
        figures[f"{kind}_row"] = model_figures.sensitivity(nominal, row_plus, row_minus, STEP)
        figures[f"{kind}_sub"] = model_figures.sensitivity(nominal, sub_plus, sub_minus, STEP)
    for code in CODES:
        total = model_figures.current_at(waves, f"i(vstrap{code})", SETTLED)
        figures[f"k{code}"] = model_figures.strength(total, figures["i_track"])
    figures["v_trip"] = model_figures.trip_point(waves, "rbl", "det", supply / 2, TRIP_START)

    # Tabulate the cell current against its wordline, and take its droop with a fallen bitline
    figures["ramp"] = model_figures.current_table(waves, "wlramp", "i(vblramp)", figures["i_cell"], TRIP_START,
                                                  TRIP_START + TRIP_RAMP)

    # Tabulate the tracking cell and the select for the model, and each code's replica row on the ramp
    track = [model_figures.current_at(waves, f"i(vcurve{column})", SETTLED) for column in range(STRAP_POINTS)]
    select = [[model_figures.current_at(waves, f"i(vline{row}_{column})", SETTLED) for column in range(STRAP_POINTS)]
              for row in range(LINE_POINTS)]
    figures["track_table"], figures["select_table"] = model_figures.replica_tables(track, select)
    for code in CODES:
        full = model_figures.current_at(waves, f"i(vreplica{code})", TRIP_START + TRIP_RAMP)
        figures[f"replica_ramp{code}"] = model_figures.current_table(waves, "wlramp", f"i(vreplica{code})", full,
                                                                     TRIP_START, TRIP_START + TRIP_RAMP)

    # Time the detector from the trip on each fast fall
    delays = [model_figures.delay(waves, f"rblfast{index}", figures["v_trip"], False, f"saefast{index}", supply / 2,
                                  True, TRIP_START, TRIP_START + TRIP_RAMP) for index in range(len(FAST_FALLS))]
    figures["det_volts"] = model_figures.slew_volts(FAST_FALLS, delays)
    figures["droop"] = model_figures.droop(figures["i_cell"], model_figures.current_at(waves, "i(vbldroop)", SETTLED),
                                           DROOP_FALL)
    return figures


def load_figures(waves):
    figures = {}
    figures["c_bl"] = model_figures.capacitance(waves, "bl0", "i(vbl0)", DIP_START - 0.1e-9,
                                                DIP_START + DIP_TIME + 0.1e-9)
    figures["c_rbl"] = model_figures.capacitance(waves, "rbl", "i(vrbl)", REPLICA_DIP_START - 0.1e-9,
                                                 REPLICA_DIP_START + DIP_TIME + 0.1e-9)
    return figures


START_CLOCK = make_benches.START


def replica_figures(waves, supply, cells):
    """Wordline, replica and detector delays at KSEL = 00, and the discharge lags on this run's wordline."""
    clock, v_trip = START_CLOCK, cells["v_trip"]
    stop = clock + 4e-9
    trip = measure.crossing(waves, "rbl", v_trip, clock, stop, False)
    wordline = measure.crossing(waves, f"wl{FAR}", supply / 2, clock, stop, True)
    if trip is None or wordline is None:
        raise MeasureError("the wordline does not rise, or the replica line does not fall through the trip")
    figures = {"t_lag": model_figures.discharge_lag(waves, f"wl{FAR}", supply / 2, *cells["ramp"], trip),
               "t_wl": model_figures.delay(waves, "clk", supply / 2, True, f"wl{FAR}", supply / 2, True,
                                           clock - 0.5e-9, stop),
               "t_rep": model_figures.delay(waves, f"wl{FAR}", supply / 2, True, "rbl", v_trip, False, clock, stop),
               "t_det": model_figures.delay(waves, "rbl", v_trip, False, "sae", supply / 2, True, clock, stop),
               "rbl_drop": supply - float(numpy.interp(wordline, waves["time"], waves["rbl"])),
               "rate": model_figures.fall_rate(waves, "rbl", v_trip, clock, stop)}
    for code in CODES:
        figures[f"lag{code}"] = model_figures.discharge_lag(waves, f"wl{FAR}", supply / 2, *cells[f"replica_ramp{code}"],
                                                            trip)
    return figures


def write_figures(waves, supply, v_trip):
    """End of the write and the re-arming of the control, both from the replica's trip."""
    clock = START_CLOCK
    stop = clock + PERIOD
    trip = measure.crossing(waves, "rbl", v_trip, clock, stop, False)
    if trip is None:
        raise MeasureError("the replica line does not fall through the trip in the write")
    cell = [f"xarray.{make_benches.cell_node(FAR, 0, node)}" for node in ("q", "qb")]
    end = model_figures.write_end(waves, *cell, supply, WRITE_FRACTION, clock, stop)
    armed = model_figures.settled_above(waves, "xcontrol.arm", supply / 2, trip, stop)
    restored = model_figures.ready_time(waves, ["bl0", "blb0", "rbl"], supply, READY_MARGIN, trip, stop)
    return {"t_write": end - trip, "t_armed": armed - trip, "t_restored": restored - trip,
            "t_ready": max(armed, restored) - trip}


def sense_figures(waves, supply):
    """Smallest split that every sense amplifier resolves the right way by the end of the run."""
    end = waves["time"][-1]
    outcomes = {split: model_figures.decision(waves, f"out{index}", f"outb{index}", supply, end)
                for index, split in enumerate(sense_splits())}
    return {"split_min": model_figures.smallest_split(outcomes)}


def periphery_figures(waves, supply, v_trip):
    clock = START_CLOCK
    figures = {}
    sense = measure.crossing(waves, "sae", supply / 2, clock, clock + PERIOD, True)
    if sense is None:
        raise MeasureError("sense enable does not rise in the periphery run")
    times = model_figures.access_times(waves, [(clock, clock + PERIOD, FAR_WORD)], NEAR_WORD, supply)
    clock_edge = measure.crossing(waves, "clk", supply / 2, clock - 0.5e-9, clock + PERIOD, True)
    figures["t_out"] = clock_edge + times[0] - sense
    return figures


def read_breakdown(waves, reads, supply, v_trip):
    """Wordline, replica, detector and output shares of the whole macro's first read."""
    clock_edge, stop, _ = reads[0]
    clock = measure.crossing(waves, "clk", supply / 2, clock_edge - 0.5e-9, stop, True)
    wordline = measure.crossing(waves, f"wl{FAR}", supply / 2, clock, stop, True)
    trip = measure.crossing(waves, "rbl", v_trip, clock, stop, False)
    sense = measure.crossing(waves, "sae", supply / 2, clock, stop, True)
    if None in (clock, wordline, trip, sense):
        raise MeasureError("the first read lacks a clock, wordline, replica or sense enable edge")
    split_trip = measure.split_at(waves, FAR_WORD, trip)
    split_sense = measure.split_at(waves, FAR_WORD, sense)
    return {"wl": wordline - clock, "replica": trip - wordline, "det": sense - trip,
            "split_trip": split_trip, "split_sense": split_sense}


def run_model(folder, parameters):
    """Compile the model and its testbench in Icarus and run them with the characterised parameters."""
    place = folder / "model"
    place.mkdir(exist_ok=True)
    binary = place / "model_bench.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in MODEL_FILES]
    print(" ".join(compile_command), flush=True)
    built = subprocess.run(compile_command, capture_output=True, text=True)
    if built.returncode:
        raise MeasureError(f"iverilog failed: {built.stderr.strip()}")
    command = ["vvp", "-n", str(binary)] + [f"+{name}={value if isinstance(value, str) else f'{value:.6e}'}"
                                            for name, value in parameters.items()]
    print(" ".join(command), flush=True)
    ran = subprocess.run(command, capture_output=True, text=True, timeout=120)
    (place / "model.log").write_text(ran.stdout + ran.stderr)
    print(ran.stdout.replace(" = ", ": "), flush=True)
    if ran.returncode:
        raise MeasureError(f"vvp failed: {ran.stderr.strip()}")
    names = ["model_access_ns", "model_split_trip_mv", "model_split_sae_mv", "model_errors"]
    names += [f"model_split_{point}_k{k}_mv" for k in (2, 8) for point in ("trip", "sae")]
    return model_figures.read_figures(ran.stdout, names)


def table_text(values):
    return ",".join(f"{value:.5e}" for value in values)


def whole_reads(folder, header, netlist):
    """Run the whole macro at every code of READ_CODES, one run after the other."""
    results = {}
    for code in READ_CODES:
        text, reads = read_deck(header, netlist, code)
        results[code] = (Run(folder, "read" if code == "00" else f"read{code}", text).waves(), reads)
    return results


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model_bench: {missing} is not set; run this through signoff", file=sys.stderr)
        return 1
    lane = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    try:
        supply = pattern.supply(header)
        print(f"supply {supply:g} V", flush=True)

        # Start the whole reads in a lane of their own, beside the block runs
        reads_done = lane.submit(whole_reads, folder, header, netlist)
        cells = cell_figures(Run(folder, "cells", cells_deck(header, netlist, supply)).waves(), supply)
        for code in CODES:
            print(f"KSEL {code}: k = {cells[f'k{code}']:.3f}")
        print(f"cell {cells['i_cell'] * 1e6:.2f} uA, tracking cell {cells['i_track'] * 1e6:.2f} uA,"
              f" trip {cells['v_trip']:.3f} V, cell current droop {cells['droop']:.3f} /V,"
              f" detector {cells['det_volts'] * 1e3:.0f} mV of fall time", flush=True)
        print("tracking cell against its strap (uA): "
              + " ".join(f"{value * 1e6:.1f}" for value in cells["track_table"]), flush=True)

        # Characterise the loads, the replica path, then the output on the replica's own rate
        loads = load_figures(Run(folder, "loads", loads_deck(header, netlist, supply, cells["v_trip"])).waves())
        print(f"C_BL {loads['c_bl'] * 1e15:.2f} fF, C_RBL {loads['c_rbl'] * 1e15:.2f} fF", flush=True)
        path = replica_figures(Run(folder, "replica", replica_deck(header, netlist, supply)).waves(), supply, cells)
        t_det_step = path["t_det"] - cells["det_volts"] / path["rate"]
        print(f"clock to wordline {path['t_wl'] * 1e12:.0f} ps, wordline to trip {path['t_rep'] * 1e12:.0f} ps,"
              f" trip to SAE {path['t_det'] * 1e12:.0f} ps ({t_det_step * 1e12:.0f} ps on a step),"
              f" cell discharge lag {path['t_lag'] * 1e12:.1f} ps, RBL {path['rbl_drop'] * 1e3:.0f} mV down"
              f" at the wordline", flush=True)
        print("replica discharge lags " + ", ".join(f"{path[f'lag{code}'] * 1e12:.1f} ps at {code}" for code in CODES),
              flush=True)

        # Write one cell and precharge again
        write = write_figures(Run(folder, "write", write_deck(header, netlist, supply)).waves(), supply,
                              cells["v_trip"])
        print(f"trip to the end of the write {write['t_write'] * 1e12:.0f} ps, to the control re-armed"
              f" {write['t_armed'] * 1e12:.0f} ps, to the lines precharged {write['t_restored'] * 1e12:.0f} ps",
              flush=True)
        swing = supply - cells["v_trip"]
        periphery = periphery_figures(
            Run(folder, "periphery", periphery_deck(header, netlist, supply, path["t_wl"],
                                                    cells["i_cell"] / loads["c_bl"], swing / path["t_rep"])).waves(),
            supply, cells["v_trip"])
        print(f"SAE to Q {periphery['t_out'] * 1e12:.0f} ps", flush=True)

        # Step the split at the sense amplifiers
        sense = sense_figures(Run(folder, "sense", sense_deck(header, netlist, supply, loads["c_bl"],
                                                              periphery["t_out"])).waves(), supply)
        print(f"smallest split resolved {sense['split_min'] * 1e3:.1f} mV", flush=True)

        # Measure the whole macro at each code
        whole = reads_done.result()
        waves, reads = whole["00"]
        times = model_figures.access_times(waves, reads, NEAR_WORD, supply)
        for (clock, _, word), time in zip(reads, times):
            print(f"transistor read of {word:04x} at {clock * 1e9:.1f} ns: access {time * 1e9:.4f} ns")
        breakdowns = {}
        for code, k in READ_CODES.items():
            breakdowns[k] = read_breakdown(*whole[code], supply, cells["v_trip"])
            print(f"transistor read at KSEL = {code}: wordline to trip {breakdowns[k]['replica'] * 1e12:.0f} ps,"
                  f" trip to SAE {breakdowns[k]['det'] * 1e12:.0f} ps, split {breakdowns[k]['split_trip'] * 1e3:.0f} mV"
                  f" at the trip and {breakdowns[k]['split_sense'] * 1e3:.0f} mV at SAE", flush=True)
        breakdown = breakdowns[4]

        # Run the model on the block figures
        parameters = {"VDD": supply, "PERIOD": PERIOD, "I_CELL": cells["i_cell"],
                      "C_BL": loads["c_bl"], "C_RBL": loads["c_rbl"], "RBL_DROP": path["rbl_drop"],
                      "TRIP_RATIO": cells["v_trip"] / supply, "T_WL": path["t_wl"], "T_DET": t_det_step,
                      "DET_VOLTS": cells["det_volts"], "T_OUT": periphery["t_out"],
                      "T_WRITE": write["t_write"], "T_READY": write["t_ready"], "SPLIT_MIN": sense["split_min"],
                      "T_CELL_LAG": path["t_lag"], "CELL_DROOP": cells["droop"],
                      "CELL_ROW_SLOPE": cells["cell_row"][0], "CELL_ROW_CURVE": cells["cell_row"][1],
                      "CELL_SUB_SLOPE": cells["cell_sub"][0], "CELL_SUB_CURVE": cells["cell_sub"][1],
                      "TRACK_ROW_SLOPE": cells["track_row"][0], "TRACK_ROW_CURVE": cells["track_row"][1],
                      "TRACK_SUB_SLOPE": cells["track_sub"][0], "TRACK_SUB_CURVE": cells["track_sub"][1],
                      "TRACK_TABLE": table_text(cells["track_table"]),
                      "SELECT_TABLE": table_text(sum(cells["select_table"], []))}
        parameters.update({f"K{code}": cells[f"k{code}"] for code in CODES})
        parameters.update({f"T_REP_LAG{code}": path[f"lag{code}"] for code in CODES})
        model = run_model(folder, parameters)
        model.update({f"model_split_{point}_k4_mv": model[f"model_split_{point}_mv"] for point in ("trip", "sae")})
        transistor = max(times)
        error = model_figures.error_pct(model["model_access_ns"] * 1e-9, transistor)
        split_errors = {}
        for k in READ_CODES.values():
            for point, key in (("trip", "split_trip"), ("sae", "split_sense")):
                split_errors[f"{point}_k{k}"] = model_figures.error_pct(model[f"model_split_{point}_k{k}_mv"],
                                                                        breakdowns[k][key] * 1e3)
    except (MeasureError, ValueError, OSError, subprocess.SubprocessError) as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1
    finally:
        lane.shutdown(wait=True)

    # Print the figures
    for code in CODES:
        measure.print_figure(f"k_ksel{code}", cells[f"k{code}"])
    for name, value in (("i_cell_ua", cells["i_cell"] * 1e6), ("i_track_ua", cells["i_track"] * 1e6),
                        ("c_bl_ff", loads["c_bl"] * 1e15), ("c_rbl_ff", loads["c_rbl"] * 1e15),
                        ("rbl_drop_mv", path["rbl_drop"] * 1e3), ("det_volts_mv", cells["det_volts"] * 1e3),
                        ("v_trip_v", cells["v_trip"]), ("t_wl_ns", path["t_wl"] * 1e9), ("t_rep_ns", path["t_rep"] * 1e9),
                        ("t_det_ns", path["t_det"] * 1e9), ("t_det_step_ns", t_det_step * 1e9),
                        ("t_out_ns", periphery["t_out"] * 1e9),
                        ("t_write_ns", write["t_write"] * 1e9), ("t_ready_ns", write["t_ready"] * 1e9),
                        ("split_min_mv", sense["split_min"] * 1e3), ("t_cell_lag_ps", path["t_lag"] * 1e12),
                        ("cell_droop_per_v", cells["droop"]),
                        ("transistor_wl_ns", breakdown["wl"] * 1e9),
                        ("transistor_replica_ns", breakdown["replica"] * 1e9),
                        ("transistor_det_ns", breakdown["det"] * 1e9),
                        ("transistor_split_trip_mv", breakdown["split_trip"] * 1e3),
                        ("transistor_split_sae_mv", breakdown["split_sense"] * 1e3),
                        ("model_split_trip_mv", model["model_split_trip_mv"]),
                        ("model_split_sae_mv", model["model_split_sae_mv"]),
                        ("split_trip_error_pct", split_errors["trip_k4"]), ("split_sae_error_pct", split_errors["sae_k4"]),
                        ("transistor_access_ns", transistor * 1e9), ("model_access_ns", model["model_access_ns"]),
                        ("model_errors", model["model_errors"]),
                        ("access_error_pct", error)):
        measure.print_figure(name, value)
    for code in CODES:
        measure.print_figure(f"t_rep_lag{code}_ps", path[f"lag{code}"] * 1e12)
    for k in READ_CODES.values():
        for point, key in (("trip", "split_trip"), ("sae", "split_sense")):
            measure.print_figure(f"transistor_split_{point}_k{k}_mv", breakdowns[k][key] * 1e3)
            measure.print_figure(f"model_split_{point}_k{k}_mv", model[f"model_split_{point}_k{k}_mv"])
            measure.print_figure(f"split_{point}_error_k{k}_pct", split_errors[f"{point}_k{k}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

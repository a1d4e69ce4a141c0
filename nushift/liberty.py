"""Liberty and Verilog views of characterised cells: level converters and VDDH buffers."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from nushift import circuit

# Units of every library: ns, pF, V, uA, kohm, nW. Internal energy is then in pJ
# (voltage_unit squared times capacitive_load_unit).
TIME_NS = 1e-9
CAP_PF = 1e-12
POWER_NW = 1e-9
ENERGY_PJ = 1e-12


class LibertyError(Exception):
    pass


@dataclass
class Table:
    """Values over input slew (index_1, ns) by output load (index_2, pF)."""
    slews_ns: list[float]
    loads_pf: list[float]
    values: list[list[float]]

    def check(self, what: str) -> None:
        if len(self.slews_ns) < 2 or len(self.loads_pf) < 2:
            raise LibertyError(f"{what}: a table needs at least two points on each index")
        for name, index in (("slew", self.slews_ns), ("load", self.loads_pf)):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{what}: {name} index is not strictly increasing")
        if len(self.values) != len(self.slews_ns) or any(
                len(row) != len(self.loads_pf) for row in self.values):
            raise LibertyError(f"{what}: values are not {len(self.slews_ns)} by "
                               f"{len(self.loads_pf)}")
        if any(not math.isfinite(v) for row in self.values for v in row):
            raise LibertyError(f"{what}: a value is not a finite number")


@dataclass
class Arc:
    """IN to OUT, non-inverting: delay and slew tables for each OUT edge, and the energy each
    edge draws from both supplies less the load's share (internal energy)."""
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_energy: Table
    fall_energy: Table


@dataclass
class Converter:
    """One cell at one corner, a level converter where IN and OUT swing to different supplies
    and a buffer where they do not. Times in ns, capacitances in pF, power in nW."""
    name: str
    area_um2: float
    input_pin: str
    output_pin: str
    arc: Arc
    input_cap_rise_pf: float
    input_cap_fall_pf: float
    max_capacitance_pf: float
    # leakage with the input low and high, from both supplies
    leakage_low_nw: float
    leakage_high_nw: float
    min_pulse_high_ns: float
    min_pulse_low_ns: float
    input_supply: str
    output_supply: str
    # the corner whose simulation the figures repeat, for a cell with nothing on VDDL
    repeat_of: str = ""
    repeat_vddl_v: float = 0.0


@dataclass
class Corner:
    name: str
    process: str
    temp_c: float
    vddh_v: float
    vddl_v: float
    slew_lower_pct: float = 10.0
    slew_upper_pct: float = 90.0
    delay_pct: float = 50.0
    cells: list[Converter] = field(default_factory=list)


def _num(value: float) -> str:
    if not math.isfinite(value):
        raise LibertyError(f"not a finite number: {value}")
    return f"{value:.6g}"


def _row(values: list[float]) -> str:
    return ", ".join(_num(v) for v in values)


def _template_name(table: Table) -> str:
    return f"table_{len(table.slews_ns)}x{len(table.loads_pf)}"


def _table(kind: str, table: Table, indent: str) -> list[str]:
    lines = [f"{indent}{kind} ({_template_name(table)}) {{",
             f'{indent}  index_1 ("{_row(table.slews_ns)}");',
             f'{indent}  index_2 ("{_row(table.loads_pf)}");',
             f"{indent}  values ( \\"]
    rows = [f'{indent}    "{_row(row)}"' for row in table.values]
    lines += [row + (", \\" if i < len(rows) - 1 else " \\") for i, row in enumerate(rows)]
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def write(corner: Corner, header: list[str]) -> str:
    """The Liberty text of one corner. header: comment lines naming the generator."""
    if not corner.cells:
        raise LibertyError(f"{corner.name}: no cells")
    shapes = set()
    for cell in corner.cells:
        arc = cell.arc
        for what in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                     "rise_energy", "fall_energy"):
            table = getattr(arc, what)
            table.check(f"{cell.name} {corner.name} {what}")
            shapes.add((len(table.slews_ns), len(table.loads_pf)))

    name = f"nushift_{corner.name}"
    out = [f"/* {line} */" for line in header]
    out += [f"library ({name}) {{",
            "  technology (cmos);",
            "  delay_model : table_lookup;",
            '  time_unit : "1ns";',
            '  voltage_unit : "1V";',
            '  current_unit : "1uA";',
            '  pulling_resistance_unit : "1kohm";',
            '  leakage_power_unit : "1nW";',
            "  capacitive_load_unit (1, pf);",
            "  nom_process : 1;",
            f"  nom_temperature : {_num(corner.temp_c)};",
            f"  nom_voltage : {_num(corner.vddh_v)};",
            f"  voltage_map (VDDH, {_num(corner.vddh_v)});",
            f"  voltage_map (VDDL, {_num(corner.vddl_v)});",
            "  voltage_map (VSS, 0);",
            f"  operating_conditions ({corner.name}) {{",
            f"    process : 1;",
            f"    temperature : {_num(corner.temp_c)};",
            f"    voltage : {_num(corner.vddh_v)};",
            "  }",
            f"  default_operating_conditions : {corner.name};"]
    # thresholds, each in percent of the pin's own swing (VDDL at IN, VDDH at OUT)
    for edge in ("rise", "fall"):
        out += [f"  input_threshold_pct_{edge} : {_num(corner.delay_pct)};",
                f"  output_threshold_pct_{edge} : {_num(corner.delay_pct)};",
                f"  slew_lower_threshold_pct_{edge} : {_num(corner.slew_lower_pct)};",
                f"  slew_upper_threshold_pct_{edge} : {_num(corner.slew_upper_pct)};"]
    out += ["  slew_derate_from_library : 1;",
            "  default_cell_leakage_power : 0;",
            "  default_fanout_load : 1;",
            "  default_inout_pin_cap : 0;",
            "  default_input_pin_cap : 0;",
            "  default_output_pin_cap : 0;",
            "  default_leakage_power_density : 0;"]
    for rows, cols in sorted(shapes):
        out += [f"  lu_table_template (table_{rows}x{cols}) {{",
                "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_row([float(i + 1) for i in range(rows)])}");',
                f'    index_2 ("{_row([float(i + 1) for i in range(cols)])}");',
                "  }",
                f"  power_lut_template (table_{rows}x{cols}) {{",
                "    variable_1 : input_transition_time;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_row([float(i + 1) for i in range(rows)])}");',
                f'    index_2 ("{_row([float(i + 1) for i in range(cols)])}");',
                "  }"]
    for cell in corner.cells:
        out += _cell(cell)
    out.append("}")
    return "\n".join(out) + "\n"


def _cell(cell: Converter) -> list[str]:
    arc = cell.arc
    a, y = cell.input_pin, cell.output_pin
    shifter = cell.input_supply != cell.output_supply
    if (cell.input_supply, cell.output_supply) not in (("VDDL", "VDDH"), ("VDDH", "VDDH")):
        raise LibertyError(f"{cell.name}: {a} on {cell.input_supply} and {y} on "
                           f"{cell.output_supply}; a cell is a VDDL to VDDH converter or a "
                           "VDDH buffer")
    leak_mean = (cell.leakage_low_nw + cell.leakage_high_nw) / 2
    out = [f"  cell ({cell.name}) {{"]
    if cell.repeat_of:
        out.append(f"    /* The tables and figures of this cell repeat {cell.repeat_of}, simulated "
                   f"at VDDL = {_num(cell.repeat_vddl_v)} V, because no device of the cell is "
                   "on VDDL. */")
    out.append(f"    area : {_num(cell.area_um2)};")
    if shifter:
        out += ["    is_level_shifter : true;",
                "    level_shifter_type : LH;"]
    out += ["    pg_pin (VDDH) {",
            "      voltage_name : VDDH;",
            "      pg_type : primary_power;",
            "    }",
            "    pg_pin (VDDL) {",
            "      voltage_name : VDDL;",
            "      pg_type : primary_power;",
            "      std_cell_main_rail : false;",
            "    }",
            "    pg_pin (VSS) {",
            "      voltage_name : VSS;",
            "      pg_type : primary_ground;",
            "    }",
            f"    cell_leakage_power : {_num(leak_mean)};",
            "    leakage_power () {",
            f'      when : "!{a}";',
            f"      value : {_num(cell.leakage_low_nw)};",
            "    }",
            "    leakage_power () {",
            f'      when : "{a}";',
            f"      value : {_num(cell.leakage_high_nw)};",
            "    }",
            f"    pin ({a}) {{",
            "      direction : input;",
            f"      related_power_pin : {cell.input_supply};",
            "      related_ground_pin : VSS;"]
    if shifter:
        out += [f"      input_signal_level : {cell.input_supply};",
                "      level_shifter_data_pin : true;"]
    out += [f"      capacitance : {_num(max(cell.input_cap_rise_pf, cell.input_cap_fall_pf))};",
            f"      rise_capacitance : {_num(cell.input_cap_rise_pf)};",
            f"      fall_capacitance : {_num(cell.input_cap_fall_pf)};",
            f"      min_pulse_width_high : {_num(cell.min_pulse_high_ns)};",
            f"      min_pulse_width_low : {_num(cell.min_pulse_low_ns)};",
            "    }",
            f"    pin ({y}) {{",
            "      direction : output;",
            f'      function : "{a}";',
            f"      related_power_pin : {cell.output_supply};",
            "      related_ground_pin : VSS;"]
    if shifter:
        out.append(f"      output_signal_level : {cell.output_supply};")
    out += [f"      max_capacitance : {_num(cell.max_capacitance_pf)};",
            "      timing () {",
            f'        related_pin : "{a}";',
            "        timing_sense : positive_unate;",
            "        timing_type : combinational;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        out += _table(kind, getattr(arc, kind), "        ")
    out += ["      }",
            "      internal_power () {",
            f'        related_pin : "{a}";']
    out += _table("rise_power", arc.rise_energy, "        ")
    out += _table("fall_power", arc.fall_energy, "        ")
    out += ["      }", "    }", "  }"]
    return out


def verilog(cell: Converter, header: list[str], delays_ns: dict[str, float]) -> str:
    """A behavioural model, OUT = IN, no supply in the function, and a specify block whose
    rise and fall delays are the Liberty's (delays_ns: 'rise', 'fall')."""
    a, y = cell.input_pin, cell.output_pin
    for edge in ("rise", "fall"):
        value = delays_ns.get(edge)
        if value is None or not math.isfinite(value) or value <= 0:
            raise LibertyError(f"{cell.name}: no usable {edge} delay for the specify block")
    out = [f"// {line}" for line in header]
    out += ["`timescale 1ns / 1ps",
            "`celldefine",
            f"module {cell.name} ({a}, {y});",
            f"  input {a};",
            f"  output {y};",
            "",
            f"  buf ({y}, {a});",
            "",
            "  specify",
            f"    ({a} => {y}) = ({_num(delays_ns['rise'])}, {_num(delays_ns['fall'])});",
            "  endspecify",
            "endmodule",
            "`endcelldefine"]
    return "\n".join(out) + "\n"


# build/char/CELL.json -> build/lib/nushift_CORNER.lib and build/verilog/CELL.v

# The Verilog delays are the typical corner's tables at this grid point. For a converter it is
# the fourth input slew (0.095 of the corner's expected edge, the grid point nearest the tenth
# used before the axis had six slews a decade) and the middle load (10 fF). On a VDDH buffer's
# grid the same entry is 0.17 expected edges (56 ps, inside the ring's 50 to 150 ps clock edge)
# and 50 fF.
SPECIFY_CORNER = "tt_025C_1v20_vddl0v25"
SPECIFY_POINT = (3, 2)


def _table_of(data: dict, key: str, scale: float) -> Table:
    try:
        return Table([s / TIME_NS for s in data["slews_s"]],
                     [c / CAP_PF for c in data["loads_f"]],
                     [[v / scale for v in row] for row in data[key]])
    except (KeyError, TypeError) as err:
        raise LibertyError(f"characterisation lacks {err}") from None


def pin_supplies(cell: str, root: Path = Path(".")) -> dict[str, str]:
    """Each signal pin's supply, from the cell's intent."""
    try:
        return {p.net: p.supply for p in circuit.load(cell, root).pins}
    except circuit.CircuitError as err:
        raise LibertyError(str(err)) from None


# a corner's own conditions; every other key of a repeated corner equals its source's
CONDITIONS = ("process", "temp", "vdd", "vddl")


def _repeated(char: dict, corner_name: str, data: dict, source: str) -> float:
    """Checks a corner that repeats another's figures; the VDDL the source was simulated at."""
    where = f"{char['cell']} at {corner_name} repeats {source}"
    if source not in char["corners"]:
        raise LibertyError(f"{where}, which the characterisation lacks")
    simulated = char["corners"][source]
    if "repeat_of" in simulated:
        raise LibertyError(f"{where}, itself a repeat of {simulated['repeat_of']}")
    for key in ("process", "temp", "vdd"):
        if simulated[key] != data[key]:
            raise LibertyError(f"{where}, whose {key} is {simulated[key]!r}, not {data[key]!r}")
    own = set(data) - set(CONDITIONS) - {"repeat_of"}
    differ = sorted(k for k in own | (set(simulated) - set(CONDITIONS))
                    if data.get(k) != simulated.get(k))
    if differ:
        raise LibertyError(f"{where}, but its {', '.join(differ)} differ")
    return simulated["vddl"]


def converter(char: dict, corner_name: str, supplies: dict[str, str]) -> Converter:
    """The Converter of one corner of a characterisation (nushift.characterise's JSON), with
    each pin's supply from the cell's intent (pin_supplies)."""
    for pin in ("IN", "OUT"):
        if pin not in supplies:
            raise LibertyError(f"{char.get('cell', '?')}: no supply for pin {pin}")
    try:
        data = char["corners"][corner_name]
        source = data.get("repeat_of", "")
        vddl = _repeated(char, corner_name, data, source) if source else 0.0
        if char["max_load_f"] != data["loads_f"][-1]:
            raise LibertyError(f"{char['cell']} at {corner_name}: max_load_f "
                               f"{char['max_load_f']:g} is not the largest load of the tables "
                               f"{data['loads_f'][-1]:g}")
        arc = Arc(_table_of(data, "delay_rise_s", TIME_NS), _table_of(data, "delay_fall_s", TIME_NS),
                  _table_of(data, "slew_rise_s", TIME_NS), _table_of(data, "slew_fall_s", TIME_NS),
                  _table_of(data, "energy_rise_j", ENERGY_PJ),
                  _table_of(data, "energy_fall_j", ENERGY_PJ))
        return Converter(char["cell"], char["area_um2"], "IN", "OUT", arc,
                         data["input_cap_rise_f"] / CAP_PF, data["input_cap_fall_f"] / CAP_PF,
                         char["max_load_f"] / CAP_PF,
                         data["leakage_low_w"] / POWER_NW, data["leakage_high_w"] / POWER_NW,
                         data["min_pulse_high_s"] / TIME_NS, data["min_pulse_low_s"] / TIME_NS,
                         supplies["IN"], supplies["OUT"], source, vddl)
    except (KeyError, TypeError, IndexError) as err:
        raise LibertyError(f"characterisation of {char.get('cell', '?')} at {corner_name} "
                           f"lacks {err}") from None


def specify_delays(char: dict, supplies: dict[str, str]) -> dict[str, float]:
    """Rise and fall delay, ns, at the Verilog's table entry."""
    cell = converter(char, SPECIFY_CORNER, supplies)
    i, j = SPECIFY_POINT
    return {"rise": cell.arc.cell_rise.values[i][j], "fall": cell.arc.cell_fall.values[i][j]}


def main(argv: list[str]) -> int:
    import json
    import sys

    if not argv:
        print("usage: python -m nushift.liberty CELL [CELL ...]", file=sys.stderr)
        return 2
    chars = []
    for cell in argv:
        path = Path("build/char") / f"{cell}.json"
        try:
            chars.append(json.loads(path.read_text()))
        except (OSError, ValueError) as err:
            print(f"liberty: {path}: {err}", file=sys.stderr)
            return 1
    names = list(chars[0]["corners"])
    try:
        supplies = {char["cell"]: pin_supplies(char["cell"]) for char in chars}
        for char in chars:
            if list(char["corners"]) != names:
                raise LibertyError(f"{char['cell']}: corners differ from {chars[0]['cell']}'s")
        Path("build/lib").mkdir(parents=True, exist_ok=True)
        Path("build/verilog").mkdir(parents=True, exist_ok=True)
        for name in names:
            first = chars[0]["corners"][name]
            corner = Corner(name, first["process"], first["temp"], first["vdd"], first["vddl"],
                            chars[0]["slew_low_pct"], chars[0]["slew_high_pct"],
                            chars[0]["delay_pct"],
                            [converter(c, name, supplies[c["cell"]]) for c in chars])
            header = [f"nushift library at {name}: generated by nushift.liberty from "
                      "nushift.characterise,",
                      "on the extracted netlists " + ", ".join(
                          f"{c['netlist']} (sha256 {c['netlist_sha256'][:16]})" for c in chars)
                      + ". Do not edit."]
            out = Path("build/lib") / f"nushift_{name}.lib"
            out.write_text(write(corner, header))
            print(f"wrote {out}")
        for char in chars:
            header = [f"{char['cell']}: generated by nushift.liberty; specify delays from the "
                      f"Liberty at {SPECIFY_CORNER}, table entry {SPECIFY_POINT}. Do not edit."]
            out = Path("build/verilog") / f"{char['cell']}.v"
            cell_supplies = supplies[char["cell"]]
            out.write_text(verilog(converter(char, names[0], cell_supplies), header,
                                   specify_delays(char, cell_supplies)))
            print(f"wrote {out}")
    except LibertyError as err:
        print(f"liberty: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))

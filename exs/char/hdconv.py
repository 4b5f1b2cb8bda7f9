"""hd's Liberty conventions, read from the kit's Liberty at run time (never copied into the repo):
units, thresholds, default max transition, and the input-transition index of the 7x7 tables."""
import functools
import re

from exs import tools

KIT_LIB = f"{tools.HD}/lib/sky130_fd_sc_hd__{{corner}}.lib"
HEADER_KEYS = ("delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
               "pulling_resistance_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
               "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
               "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
               "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "default_max_transition",
               "in_place_swap_mode", "default_fanout_load", "default_leakage_power_density",
               "default_cell_leakage_power", "default_inout_pin_cap", "default_input_pin_cap",
               "default_output_pin_cap", "switching_power_split_model")
# what our benches assume; the kit header must say the same or we stop
ASSUMED = {"time_unit": '"1ns"', "voltage_unit": '"1V"', "leakage_power_unit": '"1nW"',
           "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
           "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
           "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
           "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
           "slew_derate_from_library": 1.0}
REFERENCE_CELL = "sky130_fd_sc_hd__inv_1"   # whose table index_1 gives hd's input transitions


def kit_lib_text(corner: str = "tt_025C_1v80") -> str:
    return tools.kit_file(KIT_LIB.format(corner=corner)).read_text()


def cell_text(lib_text: str, cell: str) -> str:
    """The cell group of `cell` in a Liberty text (brace matched)."""
    m = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), lib_text)
    if not m:
        raise tools.ToolError(f"no cell {cell} in the Liberty")
    depth, i = 0, m.end() - 1
    while True:
        c = lib_text[i]
        depth += (c == "{") - (c == "}")
        if depth == 0:
            return lib_text[m.start():i + 1]
        i += 1


@functools.cache
def conventions(kit_corner: str = "tt_025C_1v80") -> dict:
    """hd's header attributes (as written) in the kit Liberty of kit_corner, the capacitive load unit,
    and that corner's index_1 (ns; the kit's ss corners reach 5 ns, tt and ff 1.5 ns)."""
    text = kit_lib_text(kit_corner)
    head = text[:text.index("cell (")]
    conv = {}
    for k in HEADER_KEYS:
        m = re.search(rf"^\s*{k}\s*:\s*([^;]+);", head, re.M)
        if not m:
            raise tools.ToolError(f"kit Liberty header lacks {k}")
        conv[k] = m.group(1).strip()
    m = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', head)
    if not m or float(m.group(1)) != 1.0 or m.group(2).lower() != "pf":
        raise tools.ToolError("kit Liberty capacitive_load_unit is not 1 pF")
    conv["capacitive_load_unit"] = "1,pf"
    for k, want in ASSUMED.items():
        got = conv[k]
        if (float(got) if isinstance(want, float) else got) != want:
            raise tools.ToolError(f"kit Liberty {k} is {got}, our benches assume {want}")
    inv = cell_text(text, REFERENCE_CELL)
    m = re.search(r'cell_rise\s*\("del_1_7_7"\)\s*\{\s*index_1\("([^"]+)"\)', inv)
    conv["index_1"] = [float(x) for x in m.group(1).split(",")]
    conv["max_transition"] = float(conv["default_max_transition"])
    return conv


def kit_tables(corner: str, cell: str) -> str:
    return cell_text(kit_lib_text(corner), cell)

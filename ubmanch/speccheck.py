"""The spec check: what the Liberty views and the simulation decks use, value by value against
spec/ubmanch.toml, and the spec's Liberty conventions against the kit's own Liberty.

Each function returns a list of mismatches ([] when all agree), so a test can plant one and see
it fail. The block's SDC and wire RC are compared in ubmanch/sdc.py.
"""
import re

from . import liberty, spec

_PCT = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
_UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")


def _floats(text):
    return [float(x) for x in text.split(",")]


def _eq(a, b):
    return abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(b)))


def _index_mismatch(where, got, want):
    if got is None:
        return [f"{where}: missing"]
    if len(got) != len(want) or not all(_eq(a, b) for a, b in zip(got, want)):
        return [f"{where}: {got} != spec {want}"]
    return []


def liberty_mismatches(text, corner, s=None):
    """A views/ubmanch_<corner>.lib against the spec: units, thresholds, slew derate, corner
    (voltage, temperature, model section in the header note), templates' indexes,
    default_max_transition and every pin's max_capacitance / max_transition rule."""
    s = s or spec.SPEC
    L, cor = s["liberty"], s["corners"][corner]
    lib = liberty.parse(text)
    a = lib.attrs
    bad = []
    for k in _UNITS:
        if a.get(k, "").strip('"') != L[k]:
            bad.append(f"{k}: {a.get(k)} != spec {L[k]}")
    cap = lib.cattr("capacitive_load_unit")
    if cap is None or ",".join(x.strip() for x in cap) != L["capacitive_load_unit"]:
        bad.append(f"capacitive_load_unit: {cap} != spec {L['capacitive_load_unit']}")
    for k in _PCT:
        for edge in ("rise", "fall"):
            v = a.get(f"{k}_{edge}")
            if v is None or not _eq(v, L[k]):
                bad.append(f"{k}_{edge}: {v} != spec {L[k]}")
    if not _eq(a.get("slew_derate_from_library", "nan"), L["slew_derate_from_library"]):
        bad.append(f"slew_derate_from_library: {a.get('slew_derate_from_library')} != spec {L['slew_derate_from_library']}")
    if not _eq(a.get("default_max_transition", "nan"), L["default_max_transition"]):
        bad.append(f"default_max_transition: {a.get('default_max_transition')} != spec {L['default_max_transition']}")
    for k, want in (("nom_voltage", cor["vdd"]), ("nom_temperature", cor["temp"])):
        if not _eq(a.get(k, "nan"), want):
            bad.append(f"{k}: {a.get(k)} != spec {corner} {want}")
    oc = lib.group("operating_conditions")
    if oc is None or not _eq(oc.attrs.get("voltage", "nan"), cor["vdd"]) \
            or not _eq(oc.attrs.get("temperature", "nan"), cor["temp"]):
        bad.append(f"operating_conditions: {oc.attrs if oc else None} != spec {corner} {cor['vdd']} V {cor['temp']} C")
    vmap = {args[0].strip(): args[1].strip() for n, args in lib.complex if n == "voltage_map"}
    if "VDD" not in vmap or not _eq(vmap["VDD"], cor["vdd"]):
        bad.append(f"voltage_map VDD: {vmap.get('VDD')} != spec {cor['vdd']}")
    note = re.search(r"Corner (\w+): (\w+),", text)
    if not note or note.group(1) != corner or note.group(2) != cor["mos"]:
        bad.append(f"header note corner/section: {note.groups() if note else None} != spec {corner} {cor['mos']}")
    for kind, name, keys in (("lu_table_template", "delay_template", ("index_1", "index_2")),
                             ("power_lut_template", "power_template", ("index_1", "index_2")),
                             ("lu_table_template", "constraint_template", ("constraint_index", "constraint_index")),
                             ("power_lut_template", "passive_template", ("passive_index",))):
        g = lib.group(kind, name)
        if g is None:
            if name in ("constraint_template", "passive_template") and "constraint_template" not in text \
                    and "setup_" not in text:
                continue        # a library of static cells only has neither
            bad.append(f"{name}: missing")
            continue
        for i, key in enumerate(keys, 1):
            v = g.cattr(f"index_{i}")
            bad += _index_mismatch(f"{name} index_{i}", _floats(v[0]) if v else None, L[key])
    for cell in lib.groups_of("cell"):
        for pin in cell.groups_of("pin"):
            where = f"{cell.name}/{pin.name}"
            mc = pin.attrs.get("max_capacitance")
            if pin.attrs.get("direction") == "output":
                if mc is None or not _eq(mc, L["output_max_capacitance"]):
                    bad.append(f"{where} max_capacitance: {mc} != spec {L['output_max_capacitance']}")
            elif mc is not None:
                bad.append(f"{where}: an input with max_capacitance {mc} (spec: outputs only)")
            mt = pin.attrs.get("max_transition")
            if L["pin_max_transition"] is False and mt is not None:
                bad.append(f"{where} max_transition {mt}: spec states none per pin")
            if L["pin_max_transition"] is not False and (mt is None or not _eq(mt, L["pin_max_transition"])):
                bad.append(f"{where} max_transition: {mt} != spec {L['pin_max_transition']}")
    return bad


def kit_mismatches(kit_text, s=None):
    """The spec's Liberty conventions against the kit's Liberty (they are the kit's own): thresholds,
    derate, the peer's cell_rise indexes, the constraint and passive templates."""
    s = s or spec.SPEC
    L = s["liberty"]
    lib = liberty.parse(kit_text)
    a = lib.attrs
    bad = []
    for k in _PCT:
        for edge in ("rise", "fall"):
            if not _eq(a.get(f"{k}_{edge}", "nan"), L[k]):
                bad.append(f"kit {k}_{edge} {a.get(f'{k}_{edge}')} != spec {L[k]}")
    if not _eq(a.get("slew_derate_from_library", "nan"), L["slew_derate_from_library"]):
        bad.append(f"kit slew_derate_from_library {a.get('slew_derate_from_library')} != spec")
    cell = lib.group("cell", L["peer"])
    if cell is None:
        return bad + [f"kit Liberty has no cell {L['peer']}"]
    tab = next(t for p in cell.groups_of("pin") for tm in p.groups_of("timing") for t in tm.groups_of("cell_rise"))
    for i in (1, 2):
        v = tab.cattr(f"index_{i}") or lib.group("lu_table_template", tab.name).cattr(f"index_{i}")
        bad += _index_mismatch(f"kit {L['peer']} cell_rise index_{i}", _floats(v[0]), L[f"index_{i}"])
    con = next((g for g in lib.groups if g.kind == "lu_table_template"
                and g.attrs.get("variable_1") == "constrained_pin_transition" and g.attrs.get("variable_2")), None)
    pas = next((g for g in lib.groups if g.kind == "power_lut_template"
                and g.attrs.get("variable_1") == "input_transition_time" and "variable_2" not in g.attrs), None)
    bad += _index_mismatch("kit constraint template", _floats(con.cattr("index_1")[0]) if con else None,
                           L["constraint_index"])
    bad += _index_mismatch("kit passive template", _floats(pas.cattr("index_1")[0]) if pas else None,
                           L["passive_index"])
    if not _eq(L["default_max_transition"], L["index_1"][-1]):
        bad.append("spec default_max_transition is not the largest index_1")
    if not _eq(L["output_max_capacitance"], L["index_2"][-1]):
        bad.append("spec output_max_capacitance is not the largest index_2")
    return bad


def deck_corner(text):
    """(MOS section, HBT section or None, [temperatures], VDD) that an ngspice deck sets."""
    mos = re.findall(r"^\.lib\s+\S*cornerMOSlv\.lib\s+(\w+)", text, re.M | re.I)
    hbt = re.findall(r"^\.lib\s+\S*cornerHBT\.lib\s+(\w+)", text, re.M | re.I)
    temps = [float(t) for t in re.findall(r"(?:^\.temp\s+|option temp=)([-+0-9.eE]+)", text, re.M)]
    vdd = re.findall(r"^\.param\b.*?\bvdd=([-+0-9.eE]+)", text, re.M) or \
        re.findall(r"^V\w*\s+VDD\s+0\s+([-+0-9.eE]+)\s*$", text, re.M | re.I)
    return (mos[0] if len(set(mos)) == 1 else mos or None, hbt[0] if len(set(hbt)) == 1 else (hbt or None),
            temps, float(vdd[0]) if len(vdd) == 1 else vdd)


def deck_mismatches(text, corner, s=None, hbt=False):
    """A characterisation deck against the spec's corner: model sections, temperature, VDD."""
    cor = (s or spec.SPEC)["corners"][corner]
    mos, h, temps, vdd = deck_corner(text)
    bad = []
    if mos != cor["mos"]:
        bad.append(f"MOS section {mos} != spec {corner} {cor['mos']}")
    if hbt and h != cor["hbt"]:
        bad.append(f"HBT section {h} != spec {corner} {cor['hbt']}")
    if not temps or any(not _eq(t, cor["temp"]) for t in temps):
        bad.append(f"temperature {temps} != spec {corner} {cor['temp']}")
    if not isinstance(vdd, float) or not _eq(vdd, cor["vdd"]):
        bad.append(f"VDD {vdd} != spec {corner} {cor['vdd']}")
    return bad

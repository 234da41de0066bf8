from dataclasses import dataclass, fields

FET_TAIL = ("nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
MODEL = {"nv": "sky130_fd_pr__nfet_01v8", "hv": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_01v8"}
BODY_CHOICES = {"VSS", "VREF", "MID", "SOURCE", "NM", "X"}


@dataclass
class Core:
    mirror_w: float = 16
    mirror_l: float = 8
    m1_w: float = 48
    m1_l: float = 8
    m3_w: float = 48
    m3_l: float = 8
    m3_body: str = "VSS"
    m2_w: float = 4
    m2_l: float = 16
    m2_series: int = 1
    copies: int = 8
    m8_w: float = 12
    m8_l: float = 20
    m8_series: int = 1
    unit_w: float = 0.5
    unit_l: float = 20
    stack: int = 2
    base: int = 34
    top_body: str = "VSS"     # upper device of each stack, drain on X
    bottom_body: str = "VSS"  # lower device, source on VREF or the segment

    @classmethod
    def from_table(cls, table):
        known = {field.name for field in fields(cls)}
        unknown = set(table) - known - {"about"}
        if unknown:
            raise ValueError(f"unknown candidate keys: {', '.join(sorted(unknown))}")
        core = cls(**{key: value for key, value in table.items() if key in known})
        for body in (core.top_body, core.bottom_body):
            if body not in BODY_CHOICES:
                raise ValueError(f"body terminal {body} is not one of {sorted(BODY_CHOICES)}")
        if core.m3_body not in {"VSS", "VREF", "X", "MID"}:
            raise ValueError(f"M3 body {core.m3_body} is not VSS, VREF, X or MID")
        if core.stack < 1 or core.m2_series < 1 or core.m8_series < 1 or core.copies < 1:
            raise ValueError("stack, m2_series, m8_series and copies must be at least 1")
        return core


def fet(name, kind, drain, gate, source, body, w, l):
    return f"X{name} {drain} {gate} {source} {body} {MODEL[kind]} L={l:g} W={w:g} {FET_TAIL}"


def generator(core):
    lines = [".subckt ibaref_generator VDDA VSS PB NG NM"]
    lines.append(fet("MP4", "p", "PB", "PB", "VDDA", "VDDA", core.mirror_w, core.mirror_l))
    lines.append(fet("MP5", "p", "NG", "PB", "VDDA", "VDDA", core.mirror_w, core.mirror_l))
    lines.append(fet("M1", "nv", "PB", "NM", "VSS", "VSS", core.m1_w, core.m1_l))
    # M3 body on MID means the midpoint of a two-device M2, the only inner node of the generator.
    m3_body = {"VSS": "VSS", "VREF": "VREF", "X": "X", "MID": "M2MID1"}[core.m3_body]
    lines.append(fet("M3", "nv", "NG", "NG", "NM", m3_body, core.m3_w, core.m3_l))
    nodes = ["NM"] + [f"M2MID{k}" for k in range(1, core.m2_series)] + ["VSS"]
    for k in range(core.m2_series):
        lines.append(fet(f"M2_{k}", "hv", nodes[k], "NG", nodes[k + 1], "VSS", core.m2_w, core.m2_l))
    ports = "VDDA VSS PB NG NM" + (" VREF X" if core.m3_body in {"VREF", "X"} else "")
    lines[0] = f".subckt ibaref_generator {ports}"
    lines.append(".ends")
    return "\n".join(lines), ports


def unit(name, core, source, middle):
    nodes = ["X"] + [f"{middle}_{k}" for k in range(1, core.stack)] + [source]
    lines = []
    for k in range(core.stack):
        drain, below = nodes[k], nodes[k + 1]
        body = "VSS"
        for position, choice in (("top", core.top_body), ("bottom", core.bottom_body)):
            if (position == "top" and k == 0) or (position == "bottom" and k == core.stack - 1):
                if choice != "VSS":
                    body = {"VREF": "VREF", "X": "X", "SOURCE": below,
                            "MID": nodes[1] if core.stack > 1 else source}[choice]
        lines.append(fet(f"{name}_{k}", "nv", drain, "X", below, body, core.unit_w, core.unit_l))
    return lines


def load(core):
    lines = [".subckt ibaref_load VDDA VSS PB NM X TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5_N VREF"]
    for k in range(core.copies):
        lines.append(fet(f"MP6_{k}", "p", "X", "PB", "VDDA", "VDDA", core.mirror_w, core.mirror_l))
    nodes = ["VREF"] + [f"M8MID{k}" for k in range(1, core.m8_series)] + ["VSS"]
    for k in range(core.m8_series):
        name = "M8" if core.m8_series == 1 else f"M8_{k}"
        lines.append(fet(name, "hv", nodes[k], "X", nodes[k + 1], "VSS", core.m8_w, core.m8_l))

    # Each segment's units share their stack nodes, as in the drawn load.
    for k in range(core.base):
        lines += unit(f"M7B{k}", core, "VREF", "MIDB")
    for bit in range(6):
        for k in range(2 ** bit):
            lines += unit(f"M7S{bit}_{k}", core, f"SEG{bit}", f"MID{bit}")

    for bit in range(6):
        gate = "T5" if bit == 5 else f"TRIM{bit}"
        lines.append(fet(f"MSW{bit}", "nv", f"SEG{bit}", gate, "VREF", "VSS", 1, 0.5))
    lines.append(fet("MINVP", "p", "T5", "TRIM5_N", "VDDA", "VDDA", 0.42, 8))
    lines.append(fet("MINVN", "nv", "T5", "TRIM5_N", "VSS", "VSS", 0.42, 1))
    for index, net in enumerate([f"TRIM{bit}" for bit in range(5)] + ["TRIM5_N"]):
        lines.append(fet(f"MPD{index}", "nv", net, "NM", "VSS", "VSS", 0.42, 8))
    lines.append(".ends")
    return "\n".join(lines)


def core_netlist(core, startup_text):
    generator_text, ports = generator(core)
    return "\n".join([
        "* Screening candidate of the core",
        startup_text.strip(),
        generator_text,
        load(core),
        ".subckt ibaref_core VDDA VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5_N VREF",
        "x1 VDDA VSS PB NG X ibaref_startup",
        f"x2 {ports} ibaref_generator",
        "x3 VDDA VSS PB NM X TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5_N VREF ibaref_load",
        ".ends",
        "",
    ])

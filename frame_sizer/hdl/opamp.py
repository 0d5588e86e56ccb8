import json
import sys
from importlib import metadata

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ

VERSIONS = {"hdl21": "7.0.0", "ihp-hdl21": "7.0.0"}

# design point devices of each role, the p half of a pair first
NAMES = {
    "tail": ("M0",),
    "input_pair": ("M1", "M2"),
    "diode_load": ("M3", "M4"),
    "bleed": ("M3B", "M4B"),
    "output_sink": ("M6_1", "M6_2"),
    "nmos_cascode": ("M6C_1", "M6C_2"),
    "cm_sink": ("M9_1", "M9_2"),
    "mirror_feed": ("M5_1", "M5_2"),
    "mirror_diode": ("M7_1", "M7_2"),
    "output_source": ("M8_1", "M8_2"),
    "fixed_source": ("M10_1", "M10_2"),
    "pmos_cascode": ("M8C_1", "M8C_2"),
    "sense_pair": ("MC3", "MC4"),
    "sense_cascode": ("MC2",),
    "sense_load": ("MC1",),
    "reference_pair": ("MC7", "MC8"),
    "reference_cascode": ("MC6",),
    "reference_load": ("MC5",),
    "cm_mirror": ("MC9",),
    "cm_diode": ("MC10",),
    "reference_copy": ("MC11",),
    "copy_diode": ("MC12",),
    "reference_sink": ("MC13",),
    "cm_standing": ("MC14",),
    "bias_input": ("MB1",),
    "bias_mirror": ("MB2",),
    "bias_resistor": ("RB",),
    "bias_load": ("MB3",),
    "nbias_source": ("MB4",),
    "nbias_diode": ("MB5",),
    "ncascode_source": ("MB6",),
    "ncascode_diode": ("MB7",),
    "pcascode_sink": ("MB8",),
    "pcascode_diode": ("MB9",),
    "detector_source": ("MB10",),
    "detector_diode": ("MB11",),
}


class SchematicError(Exception):
    pass


@h.paramclass
class Size:
    w = h.Param(dtype=float, desc="width of one instance in um")
    l = h.Param(dtype=float, desc="length in um")
    ng = h.Param(dtype=int, desc="gate fingers")
    count = h.Param(dtype=int, desc="instances in parallel")


@h.paramclass
class OpampParams:
    tail = h.Param(dtype=Size, desc="preamplifier tail source")
    input_pair = h.Param(dtype=Size, desc="input pair")
    diode_load = h.Param(dtype=Size, desc="preamplifier diode loads")
    bleed = h.Param(dtype=Size, desc="bleed sources beside the diode loads")
    output_sink = h.Param(dtype=Size, desc="output sinks")
    nmos_cascode = h.Param(dtype=Size, desc="cascodes of the output sinks")
    cm_sink = h.Param(dtype=Size, desc="common-mode correction sinks")
    mirror_feed = h.Param(dtype=Size, desc="devices feeding the pmos path")
    mirror_diode = h.Param(dtype=Size, desc="diodes of the pmos path")
    output_source = h.Param(dtype=Size, desc="output sources")
    fixed_source = h.Param(dtype=Size, desc="fixed sources beside the output sources")
    pmos_cascode = h.Param(dtype=Size, desc="cascodes of the output sources")
    sense_pair = h.Param(dtype=Size, desc="triode devices sensing the outputs")
    sense_cascode = h.Param(dtype=Size, desc="cascode over the sensing devices")
    sense_load = h.Param(dtype=Size, desc="diode load of the sensing branch")
    reference_pair = h.Param(dtype=Size, desc="triode devices at VCM")
    reference_cascode = h.Param(dtype=Size, desc="cascode over the reference devices")
    reference_load = h.Param(dtype=Size, desc="diode load of the reference branch")
    cm_mirror = h.Param(dtype=Size, desc="mirror of the sensing branch current")
    cm_diode = h.Param(dtype=Size, desc="diode driving the correction sinks")
    reference_copy = h.Param(dtype=Size, desc="copy of the reference branch current")
    copy_diode = h.Param(dtype=Size, desc="nmos diode of the reference copy")
    reference_sink = h.Param(dtype=Size, desc="sink of the reference current at the correction diode")
    cm_standing = h.Param(dtype=Size, desc="standing current of the correction diode")
    bias_input = h.Param(dtype=Size, desc="diode taking IBIAS")
    bias_mirror = h.Param(dtype=Size, desc="degenerated mirror of the bias input")
    bias_resistor = h.Param(dtype=Size, desc="degeneration resistor")
    bias_load = h.Param(dtype=Size, desc="pmos bias diode")
    nbias_source = h.Param(dtype=Size, desc="source of the nmos bias")
    nbias_diode = h.Param(dtype=Size, desc="nmos bias diode")
    ncascode_source = h.Param(dtype=Size, desc="source of the nmos cascode bias")
    ncascode_diode = h.Param(dtype=Size, desc="nmos cascode bias diode")
    pcascode_sink = h.Param(dtype=Size, desc="sink of the pmos cascode bias")
    pcascode_diode = h.Param(dtype=Size, desc="pmos cascode bias diode")
    detector_source = h.Param(dtype=Size, desc="source of the detector cascode bias")
    detector_diode = h.Param(dtype=Size, desc="detector cascode bias diode")


def nmos(size):
    return h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=size.w * µ, l=size.l * µ, nf=size.ng)


def pmos(size):
    return h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.IO, w=size.w * µ, l=size.l * µ, nf=size.ng)


def rppd(size):
    return h.ThreeTerminalResistor(model="rppd", w=size.w * µ, l=size.l * µ)


@h.generator
def Opamp(params: OpampParams) -> h.Module:
    @h.module
    class Opamp:
        VDD, VSS = 2 * h.Inout()
        INP, INN = 2 * h.Input()
        OUTP, OUTN = 2 * h.Output()
        VCM, IBIAS = 2 * h.Input()

        TAIL, P1, P2 = h.Signals(3)
        N1, N2, Q1, Q2, G7_1, G7_2 = h.Signals(6)
        CP1, CP2, XS, XR, CR, CMG = h.Signals(6)
        PB, NB, RW, VCN, VCP, VBX = h.Signals(6)

        IN = h.bundlize(p=INP, n=INN)
        OUT = h.bundlize(p=OUTP, n=OUTN)
        P = h.bundlize(p=P1, n=P2)
        N = h.bundlize(p=N1, n=N2)
        Q = h.bundlize(p=Q1, n=Q2)
        G7 = h.bundlize(p=G7_1, n=G7_2)

        # preamplifier
        tail = pmos(params.tail)(d=TAIL, g=PB, s=VDD, b=VDD)
        input_pair = h.Pair(pmos(params.input_pair))(d=P, g=IN, s=TAIL, b=VDD)
        diode_load = h.Pair(nmos(params.diode_load))(d=P, g=P, s=VSS, b=VSS)
        bleed = h.Pair(nmos(params.bleed))(d=P, g=NB, s=VSS, b=VSS)

        # nmos path
        output_sink = h.Pair(nmos(params.output_sink))(d=N, g=P, s=VSS, b=VSS)
        nmos_cascode = h.Pair(nmos(params.nmos_cascode))(d=OUT, g=VCN, s=N, b=VSS)
        cm_sink = h.Pair(nmos(params.cm_sink))(d=N, g=CMG, s=VSS, b=VSS)

        # pmos path, each output sourced from the opposite side
        mirror_feed = h.Pair(nmos(params.mirror_feed))(d=G7, g=P, s=VSS, b=VSS)
        mirror_diode = h.Pair(pmos(params.mirror_diode))(d=G7, g=G7, s=VDD, b=VDD)
        output_source = h.Pair(pmos(params.output_source))(d=Q, g=h.bundlize(p=G7_2, n=G7_1), s=VDD, b=VDD)
        fixed_source = h.Pair(pmos(params.fixed_source))(d=Q, g=PB, s=VDD, b=VDD)
        pmos_cascode = h.Pair(pmos(params.pmos_cascode))(d=OUT, g=VCP, s=Q, b=VDD)

        # common-mode detector
        sense_pair = h.Pair(nmos(params.sense_pair))(d=XS, g=OUT, s=VSS, b=VSS)
        sense_cascode = nmos(params.sense_cascode)(d=CP1, g=VBX, s=XS, b=VSS)
        sense_load = pmos(params.sense_load)(d=CP1, g=CP1, s=VDD, b=VDD)
        reference_pair = h.Pair(nmos(params.reference_pair))(d=XR, g=VCM, s=VSS, b=VSS)
        reference_cascode = nmos(params.reference_cascode)(d=CP2, g=VBX, s=XR, b=VSS)
        reference_load = pmos(params.reference_load)(d=CP2, g=CP2, s=VDD, b=VDD)
        cm_mirror = pmos(params.cm_mirror)(d=CMG, g=CP1, s=VDD, b=VDD)
        cm_diode = nmos(params.cm_diode)(d=CMG, g=CMG, s=VSS, b=VSS)
        reference_copy = pmos(params.reference_copy)(d=CR, g=CP2, s=VDD, b=VDD)
        copy_diode = nmos(params.copy_diode)(d=CR, g=CR, s=VSS, b=VSS)
        reference_sink = nmos(params.reference_sink)(d=CMG, g=CR, s=VSS, b=VSS)
        cm_standing = pmos(params.cm_standing)(d=CMG, g=PB, s=VDD, b=VDD)

        # bias
        bias_input = nmos(params.bias_input)(d=IBIAS, g=IBIAS, s=VSS, b=VSS)
        bias_mirror = nmos(params.bias_mirror)(d=PB, g=IBIAS, s=RW, b=VSS)
        bias_resistor = rppd(params.bias_resistor)(p=RW, n=VSS, b=VSS)
        bias_load = pmos(params.bias_load)(d=PB, g=PB, s=VDD, b=VDD)
        nbias_source = pmos(params.nbias_source)(d=NB, g=PB, s=VDD, b=VDD)
        nbias_diode = nmos(params.nbias_diode)(d=NB, g=NB, s=VSS, b=VSS)
        ncascode_source = pmos(params.ncascode_source)(d=VCN, g=PB, s=VDD, b=VDD)
        ncascode_diode = nmos(params.ncascode_diode)(d=VCN, g=VCN, s=VSS, b=VSS)
        pcascode_sink = nmos(params.pcascode_sink)(d=VCP, g=NB, s=VSS, b=VSS)
        pcascode_diode = pmos(params.pcascode_diode)(d=VCP, g=VCP, s=VDD, b=VDD)
        detector_source = pmos(params.detector_source)(d=VBX, g=PB, s=VDD, b=VDD)
        detector_diode = nmos(params.detector_diode)(d=VBX, g=VBX, s=VSS, b=VSS)

    return Opamp


def check_versions():
    for package, wanted in VERSIONS.items():
        found = metadata.version(package)
        if found != wanted:
            raise SchematicError(f"{package} {found} is installed, the netlist needs {wanted}")


def sizes(devices):
    missing = [name for names in NAMES.values() for name in names if name not in devices]
    if missing:
        raise SchematicError(f"missing devices {', '.join(missing)}")
    known = {name for names in NAMES.values() for name in names}
    extra = [name for name in devices if name not in known]
    if extra:
        raise SchematicError(f"devices {', '.join(extra)} are not in the op-amp schematic")

    roles = {}
    for role, names in NAMES.items():
        first = devices[names[0]]
        for name in names[1:]:
            if devices[name] != first:
                raise SchematicError(f"{names[0]} and {name} are the halves of one pair and must match")
        roles[role] = Size(w=first["w"], l=first["l"], ng=first["ng"], count=first["count"])
    return OpampParams(**roles)


def kind(call):
    if call.prim is h.primitives.Mos:
        return "pmos" if call.params.tp == h.MosType.PMOS else "nmos"
    return call.params.model


def check_kinds(module, devices):
    for role, names in NAMES.items():
        drawn = kind(module.get(role).of)
        for name in names:
            if devices[name]["kind"] != drawn:
                raise SchematicError(f"{name} is a {devices[name]['kind']} in the design point and a {drawn} in the schematic")


def repeat(module, params):
    # count becomes separate instances, because ihp-hdl21 drops npar without a message
    order = []
    for role in NAMES:
        original = module.get(role)
        names = [role] + [f"{role}_{k}" for k in range(1, getattr(params, role).count)]
        for name in names[1:]:
            if isinstance(original, h.Pair):
                module.add(h.Pair(original.of)(**original.conns), name=name)
            else:
                module.add(original.of(**original.conns), name=name)
        halves = ("_p", "_n") if isinstance(original, h.Pair) else ("",)
        order.extend(name + half for name in names for half in halves)
    return order


def build(devices):
    check_versions()
    params = sizes(devices)
    module = Opamp(params)
    module.name = "opamp"
    check_kinds(module, devices)
    order = repeat(module, params)

    # netlist in schematic order, pairs elaborate after the single devices otherwise
    h.elaborate(module)
    if sorted(order) != sorted(module.instances):
        raise SchematicError(f"elaborated instances {sorted(module.instances)} differ from {sorted(order)}")
    ordered = {name: module.instances[name] for name in order}
    module.instances.clear()
    module.instances.update(ordered)

    ihp_hdl21.compile(module)
    return module


def main():
    request = json.load(sys.stdin)
    try:
        module = build(request["devices"])
    except SchematicError as error:
        print(error, file=sys.stderr)
        return 1
    h.netlist(module, sys.stdout, fmt="spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())

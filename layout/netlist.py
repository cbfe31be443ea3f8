import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# MODEL TO KIT PCELL
PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "rppd": "rppd",
    "rhigh": "rhigh",
    "cap_cmim": "cmim",
}
TERMINALS = {"nmos": 4, "pmos": 4, "rppd": 3, "rhigh": 3, "cmim": 2}


class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params
        self.pcell = PCELLS[model]

    @property
    def w(self):
        return self.params["w"]

    @property
    def l(self):
        return self.params["l"]

    @property
    def ng(self):
        return int(self.params.get("ng", 1))

    @property
    def cell(self):
        return cell_name(self.pcell, self.w, self.l, self.ng)


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def micron(value):
    return f"{round(value * 1e6, 4):g}"


def cell_name(pcell, w, l, ng=1):
    name = f"{pcell}_w{micron(w)}_l{micron(l)}" + (f"_ng{ng}" if ng > 1 else "")
    return name.replace(".", "p")


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";")[0].split("$ ")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation with no line before it")
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    return lines


def read_subckt(path, name=None):
    """Ports and devices of subcircuit NAME (the first one when NAME is None)."""
    ports, devices, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ValueError(f"{path}: nested .subckt")
            inside = name is None or words[1] == name
            if inside:
                name, ports = words[1], words[2:]
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if keyword[0] != "x":
            raise ValueError(f"{path}: {words[0]} is not a kit device; ideal elements can't be drawn")
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        if model not in PCELLS:
            raise ValueError(f"{path}: {words[0]} uses {model}, which has no PCell here")
        nets = positional[:-1]
        if len(nets) != TERMINALS[PCELLS[model]]:
            raise ValueError(f"{path}: {words[0]} has {len(nets)} nets")
        if "m" in params and number(params["m"]) != 1:
            raise ValueError(f"{path}: {words[0]} has m, so draw its copies as instances")
        values = {key: number(value) for key, value in params.items()}
        devices.append(Device(words[0], model, nets, values))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name or ''}")
    if not devices:
        raise ValueError(f"{path}: subcircuit {name} has no devices")
    return name, ports, devices

import re
import sys

# The kit's KLayout LVS deck reads MOSFETs as M elements and MIM capacitors as C elements of
# the class sky130_fd_pr__model__cap_mim compared by area and perimeter, in SI units.
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def value(params, name, default=None):
    match = re.search(rf"\b{name}=([0-9.eE+-]+)", params)
    return float(match.group(1)) if match else default


def convert(line):
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 4:
        return line
    params = " ".join(fields)
    if "sky130_fd_pr__cap_mim_m3_1" in fields:
        w, l, m = value(params, "w"), value(params, "l"), value(params, "m", 1)
        return f"C{fields[0][1:]} {fields[1]} {fields[2]} sky130_fd_pr__model__cap_mim " \
               f"A={m * w * l:.6g}p P={m * 2 * (w + l):.6g}u"
    model = next((f for f in fields if MOS.fullmatch(f)), None)
    if model:
        w, l, m = value(params, "w"), value(params, "l"), value(params, "m", 1)
        return f"M{fields[0][1:]} {' '.join(fields[1:5])} {model} W={m * w:.6g}u L={l:.6g}u"
    return line


text = open(sys.argv[1]).read().replace("\n+", " ")
print("\n".join(convert(line) for line in text.splitlines()))

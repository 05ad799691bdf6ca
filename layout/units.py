import os
import subprocess

RCFILE = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

# kit layers, (layer, datatype)
LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (
    (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20))


# the kit's 5 nm grid
def snap(value):
    return round(value / 0.005) * 0.005


# instance lines of a netlist: nets, model and numeric parameters by instance name
def read_instances(path):
    instances = {}
    for line in open(path):
        words = line.split()
        if words and words[0][0] in "xr":
            fields = [word for word in words[1:] if "=" not in word]
            params = {key: float(value) for key, value in (word.split("=") for word in words[1:] if "=" in word)}
            instances[words[0]] = {"nets": fields[:-1], "model": fields[-1], "params": params}
    return instances


# one gds a unit device, each written by magic's own generator for the kit
def write_units(units, folder):
    os.makedirs(folder, exist_ok=True)
    script = ["proc unit {name device params} {",
              "  load $name", "  box 0 0 0 0",
              "  sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]",
              "  gds write $name.gds", "}"]
    for cell, (device, params) in units.items():
        words = " ".join(f"{key} {value}" for key, value in params.items())
        script.append(f"unit {cell} {device} {{{words}}}")
    script.append("quit -noprompt")
    with open(f"{folder}/units.tcl", "w") as file:
        file.write("\n".join(script) + "\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", os.path.expandvars(RCFILE), "units.tcl"],
                   cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

#!/usr/bin/env python3
# Open the drawn summing node's main loops and measure them on the drawn ladder

import os
import re
import subprocess
import sys

root = os.getcwd()
run_dir = os.environ.get("SIGNOFF_DIR")
netlist = os.environ.get("SIGNOFF_NETLIST")
header = os.environ.get("SIGNOFF_HEADER")
if not (run_dir and netlist and header):
    sys.exit("loop_drawn: run by signoff, which sets SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER")

# Copy the summing node once for each terminal, with that terminal's OTA input
# pair gates cut from in_sense and both sides brought out as ports
text = open(netlist).read().replace("\n+", " ")
match = re.search(r"^\.subckt summing_node (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
if not match:
    sys.exit("loop_drawn: no summing_node in " + netlist)
ports, body = match.group(1).split(), match.group(2)
copies = []
for side in ("out", "dump"):
    sense = "xreg_%s_in_sense" % side
    tail = "xreg_%s_xota_tail" % side
    lines, cut = [], 0
    for line in body.strip().splitlines():
        words = line.split()
        if (len(words) > 5 and words[0][0].lower() == "x" and words[5] == "sg13_lv_nmos"
                and words[2] == sense and tail in (words[1], words[3])):
            words[2] = "loop_in"
            cut += 1
            line = " ".join(words)
        lines.append(line)
    if cut == 0:
        sys.exit("loop_drawn: no input pair gate on %s; the drawn summing node is needed" % sense)
    print("loop_drawn: opened %s at %d input fingers" % (side.upper(), cut))
    copies.append(".subckt summing_open_%s %s loop_in %s\n%s\n.ends summing_open_%s"
                  % (side, " ".join(ports), sense, "\n".join(lines), side))
os.chdir(run_dir)
with open("summing_open.spice", "w") as handle:
    handle.write("\n\n".join(copies) + "\n")

# Write the deck on the netlists under test and run it
deck = open(os.path.join(root, "bench", "loop_drawn.sp")).read().splitlines()
with open("run.sp", "w") as handle:
    handle.write(deck[0] + "\n.include %s\n.include %s\n.include summing_open.spice\n" % (header, netlist))
    handle.write("\n".join(line for line in deck[1:] if not line.startswith(".include")) + "\n")
print("loop_drawn: running the operating points and two AC injections")
with open("run.log", "w") as log:
    status = subprocess.call(["ngspice", "-b", "run.sp"], stdout=log, stderr=subprocess.STDOUT)
log_text = open("run.log").read()
problems = [line for line in log_text.splitlines()
            if line.startswith(("Error", "loop_drawn: ")) or re.search(r"meas.* failed", line)]
if status != 0 or problems:
    print("\n".join(problems or log_text.splitlines()[-20:]))
    sys.exit("loop_drawn: the deck failed")
figures = re.findall(r"^((?:pm_\w+_deg|ugf_\w+_mhz|ladder_current_ua|phase_margin_deg) = \S+)$", log_text, re.M)
if not any(f.startswith("phase_margin_deg") for f in figures):
    sys.exit("loop_drawn: no phase margin in run.log")
print("\n".join(figures))

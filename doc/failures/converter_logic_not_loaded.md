# Converter bench: logic not loaded at a corner with capitals in its name

## Symptom

A converter run at tt (corner tt_1p20V_27C) went through all of its 232 cycles with every logic output at zero. The ramp was never released, the event record held no change after time zero, and the run cost 25 CPU minutes before it was found.

## Cause

The d_cosim model line named the Icarus simulation file by its absolute path, and ngspice lowers the case of every netlist line, so the folder tt_1p20V_27C became tt_1p20v_27c and the file was not found. d_cosim only prints a warning ("Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 48/0") and the analog part runs on.

## Fix

The simulation file is compiled into a folder beside the run folders and named by the relative path ../logic/rimtrip_cosim.vvp, which is in lower case. Both warnings now fail the run in the project's ngspice runner, and every new converter deck gets a run of about 40 cycles, past the first release, before a whole run.

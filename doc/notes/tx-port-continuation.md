# pod_leg port list folded by the netlister

The pod_leg port list is longer than one netlist line. xschem folds it and writes the continuation as a comment (`*+ pd_trim5 half pu_en pd_en VDD VDDQ VSS`) under the commented `**.subckt` line. The Makefile restores only the `.subckt` line, so the cell is defined with 20 ports and every instance fails with "Too many parameters for subcircuit type pod_leg".

bench/leg_search.py restores `*+` lines that directly follow a `.subckt` line in the netlists it is given. The tx benches include build/cells/pod_leg.spice directly and need the same restoration in the netlist rule; until then the build file is fixed with `sed -i '/^\.subckt/,/^[^*+]/{s/^\*+/+/}' build/cells/pod_leg.spice` after `make`.

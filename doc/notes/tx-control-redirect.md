# Comparison in an ngspice control block

The first tree bench reported every bit wrong although the waveform was right. In an ngspice control block `let bit = vsamp > 0.85` is an output redirection to a file named 0.85, not a comparison, so `bit` held the sample voltage. The benches use `gt`, `lt` and `eq`. The same bench also had a wrong source for d3 (held high in word 2), which showed as one error at every clock phase and was fixed in the source.

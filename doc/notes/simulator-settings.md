# Simulator settings that move the figures

The sign-off command runs ngspice with `set ngbehavior=hsa`. A plain ngspice run of the same deck without it gave a TIA current 3% and a buffer mirror 10% away from the sign-off figures (`ac` at tt, schematic), so every figure in these notes comes from `signoff sim` or `signoff run`, never from a plain ngspice run.

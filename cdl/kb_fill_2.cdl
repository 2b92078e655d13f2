* kb_fill_2: written by python3 -m kobiasgen.build from cells/kb_fill_2.toml (isolated well)
.SUBCKT kb_fill_2 VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
.ENDS

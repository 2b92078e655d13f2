* kb_fill_4: written by python3 -m kobiasgen.build from cells/kb_fill_4.toml (isolated well)
.SUBCKT kb_fill_4 VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
.ENDS

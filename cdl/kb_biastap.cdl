* kb_biastap: written by python3 -m kobiasgen.build from cells/kb_biastap.toml (isolated well)
.SUBCKT kb_biastap VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
.ENDS

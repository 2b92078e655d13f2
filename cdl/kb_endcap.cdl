* kb_endcap: written by python3 -m kobiasgen.build from cells/kb_endcap.toml (isolated well)
.SUBCKT kb_endcap VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
.ENDS

* kb_fill_2_plain: written by python3 -m kobiasgen.build from cells/kb_fill_2.toml (plain well)
.SUBCKT kb_fill_2_plain VDD VSS VNW
*.PININFO VDD:B VSS:B VNW:B
.ENDS

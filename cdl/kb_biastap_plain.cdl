* kb_biastap_plain: written by python3 -m kobiasgen.build from cells/kb_biastap.toml (plain well)
.SUBCKT kb_biastap_plain VDD VSS VNW
*.PININFO VDD:B VSS:B VNW:B
.ENDS

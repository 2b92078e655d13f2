* kb_endcap_plain: written by python3 -m kobiasgen.build from cells/kb_endcap.toml (plain well)
.SUBCKT kb_endcap_plain VDD VSS VNW
*.PININFO VDD:B VSS:B VNW:B
.ENDS

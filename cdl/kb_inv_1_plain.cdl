* kb_inv_1_plain: written by python3 -m kobiasgen.build from cells/kb_inv_1.toml (plain well)
.SUBCKT kb_inv_1_plain A Y VDD VSS VNW
*.PININFO A:I Y:O VDD:B VSS:B VNW:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ENDS

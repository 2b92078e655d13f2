* kb_ggf_180_plain: written by python3 -m kobiasgen.build from cells/kb_ggf_180.toml (plain well)
.SUBCKT kb_ggf_180_plain A X VDD VSS VNW
*.PININFO A:I X:O VDD:B VSS:B VNW:B
MN1 S1 A VSS VSS sg13_lv_nmos w=0.3u l=0.24u ng=1 m=1
MP1 S1 A VDD VNW sg13_lv_pmos w=0.9u l=0.24u ng=1 m=1
MN2 AD S1 VSS VSS sg13_lv_nmos w=0.3u l=0.24u ng=1 m=1
MP2 AD S1 VDD VNW sg13_lv_pmos w=0.9u l=0.24u ng=1 m=1
MPGA PG A VDD VNW sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MPGD G AD PG VNW sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MNGD G AD NG VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNGA NG A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNX X G VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MPX X G VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ENDS

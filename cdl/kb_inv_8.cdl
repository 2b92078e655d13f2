* kb_inv_8: written by python3 -m kobiasgen.build from cells/kb_inv_8.toml (isolated well)
.SUBCKT kb_inv_8 A Y VDD VSS VNW VPW
*.PININFO A:I Y:O VDD:B VSS:B VNW:B VPW:B
MN0 Y A VSS VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN1 Y A VSS VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP1 Y A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN2 Y A VSS VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP2 Y A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN3 Y A VSS VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP3 Y A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN4 Y A VSS VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP4 Y A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN5 Y A VSS VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP5 Y A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN6 Y A VSS VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP6 Y A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN7 Y A VSS VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP7 Y A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ENDS

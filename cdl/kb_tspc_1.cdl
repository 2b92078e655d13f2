* kb_tspc_1: written by python3 -m kobiasgen.build from cells/kb_tspc_1.toml (isolated well)
.SUBCKT kb_tspc_1 D CLK QN VDD VSS VNW VPW
*.PININFO D:I CLK:I QN:O VDD:B VSS:B VNW:B VPW:B
MP1D P1 D VDD VNW sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP1C X CLK P1 VNW sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
MN1D X D VSS VPW sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP2C Y CLK VDD VNW sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN2X Y X N2 VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN2C N2 CLK VSS VPW sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP3Y QN Y VDD VNW sg13_lv_pmos w=1.4u l=0.18u ng=1 m=1
MN3C QN CLK N3 VPW sg13_lv_nmos w=0.42u l=0.16u ng=1 m=1
MN3Y N3 Y VSS VPW sg13_lv_nmos w=0.42u l=0.18u ng=1 m=1
.ENDS

v {xschem version=3.4.5 file_version=1.2}
T {a schematic cut down for the tests of docs/datasheet.py: MN's line only} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -100 0 0 {name=MN L=0.15 W=6.7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}

* ota_reference.spice   reference connectivity for the OTA schematic
* ota   folded-cascode OTA with switched-capacitor CMFB (prototype sizes)
.subckt ota vdd vss inp inn outp outn vcmo ibias p1 p2
* bias
XNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=1
XNB1 pb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=1
XPB1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 m=4
XNB3 pb2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=1
XPB2 pb2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 m=1
XPB3 nb4 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 m=4
XNB4 nb4 nb4 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 m=1
* tail and input pair, the pair in its own nwell on the tail
XPT tail pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 m=68
XPIP folda inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16
XPIN foldb inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16
* folding sinks, set by the CMFB, and cascodes
XNSA folda cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=17
XNSB foldb cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=17
XNCA outn nb4 folda vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=8
XNCB outp nb4 foldb vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=8
XPCA outn pb2 pca pca sky130_fd_pr__pfet_01v8 w=20 l=1 m=16
XPCB outp pb2 pcb pcb sky130_fd_pr__pfet_01v8 w=20 l=1 m=16
XPTA pca pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 m=34
XPTB pcb pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 m=34
* phase complements
XNI1 p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XPI1 p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XNI2 p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XPI2 p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
* CMFB: sense capacitors from the outputs to cmfb, switched capacitors
* charged to vcmo - vbias in p1 and placed beside them in p2
XCCA outp cmfb sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62 m=2
XCCB outn cmfb sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62 m=2
XCSA sta sba sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62 m=1
XCSB stb sbb sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62 m=1
* switches: nfet and pfet in parallel
XS1N sta p1 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XS1P sta p1b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XS2N sba p1 ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XS2P sba p1b ibias vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XS3N sta p2 outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XS3P sta p2b outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XS4N sba p2 cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XS4P sba p2b cmfb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XS5N stb p1 vcmo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XS5P stb p1b vcmo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XS6N sbb p1 ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XS6P sbb p1b ibias vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XS7N stb p2 outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XS7P stb p2b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XS8N sbb p2 cmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XS8P sbb p2b cmfb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
.ends

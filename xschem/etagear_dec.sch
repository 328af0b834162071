v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -100 -260 1300 180 {fill=false}
T {etagear_dec.sch   output decoupling under the MIM array} -40 -200 0 0 0.5 0.5 {}
T {----------------------------------------------------------------} -40 -160 0 0 0.3 0.3 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vout}
C {iopin.sym} 40 100 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MDEC w=10u l=10u ng=1 m=7500 model=sg13_hv_nmos spiceprefix=X}
N 40 0 180 0 {lab=vout}
N 220 -30 220 0 {lab=vss}
N 220 0 220 30 {lab=vss}
N 220 30 220 100 {lab=vss}
N 40 100 220 100 {lab=vss}
T {about 3.0 nF at vout 1.0 V, 10 x 10 um cells} 300 -40 0 0 0.25 0.25 {}
T {thick oxide, which has no gate tunnelling. Thin oxide of this area would leak tens of uA, far over the quiescent budget.} 300 -10 0 0 0.25 0.25 {}
N 120 0 120 -100 {lab=vout}
N 120 -100 760 -100 {lab=vout}
N 760 -100 760 20 {lab=vout}
C {sg13g2_pr/rhigh.sym} 760 50 0 0 {name=RB model=rhigh w=0.5u l=300u b=0 m=1 body=vss spiceprefix=X}
N 760 80 760 100 {lab=vss}
N 220 100 760 100 {lab=vss}
T {about 1 Mohm, 1 uA of minimum load. Switch leakage alone lifts vout at zero load, where no pulse can pull it back.} 800 30 0 0 0.25 0.25 {}

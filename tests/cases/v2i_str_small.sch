v {xschem version=3.4.5 file_version=1.2}
T {string: geometric segments, step 1.000 % a code} -400 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=3.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=1.41 L=2.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=1.41 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RB1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
T {bottom: 2 x 20 um, body over 40 um2 for matching} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=RB2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}

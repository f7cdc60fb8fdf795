* NEXT-STAGE LOAD
xclp ifp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcln ifn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xmlp 0 ifp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmln 0 ifn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ldo_divider: VOUT to TAP to VSS, R1 = R2, res_high_po

.subckt ldo_divider VOUT TAP VSS

* end dummies
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=30
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=30

* R1, six 10 kohm units, interdigitated with R2 in layout
xr1a VOUT n1a VSS sky130_fd_pr__res_high_po w=1 l=30
xr1b n1a n1b VSS sky130_fd_pr__res_high_po w=1 l=30
xr1c n1b n1c VSS sky130_fd_pr__res_high_po w=1 l=30
xr1d n1c n1d VSS sky130_fd_pr__res_high_po w=1 l=30
xr1e n1d n1e VSS sky130_fd_pr__res_high_po w=1 l=30
xr1f n1e TAP VSS sky130_fd_pr__res_high_po w=1 l=30

* R2, six units of the same size
xr2a TAP n2a VSS sky130_fd_pr__res_high_po w=1 l=30
xr2b n2a n2b VSS sky130_fd_pr__res_high_po w=1 l=30
xr2c n2b n2c VSS sky130_fd_pr__res_high_po w=1 l=30
xr2d n2c n2d VSS sky130_fd_pr__res_high_po w=1 l=30
xr2e n2d n2e VSS sky130_fd_pr__res_high_po w=1 l=30
xr2f n2e VSS VSS sky130_fd_pr__res_high_po w=1 l=30

.ends ldo_divider

* ldo_limit: foldback current limit (stand-in: LIM held low, ISNS into a diode)

.subckt ldo_limit VIN VSS VOUT ISNS VREF IBIAS_LIM LIM

xpb IBIAS_LIM IBIAS_LIM VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd ISNS ISNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl LIM VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo_limit

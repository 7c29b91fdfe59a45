* two cells; only the first is probed
.subckt replica_bias vdd vss drain control tail
XMSENSE control drain tail tail sky130_fd_pr__pfet_01v8_lvt l=4 w=0.5
+ nf=1
XMREF control2 vss tail tail sky130_fd_pr__pfet_01v8_lvt l=4 w=40
.ends
.subckt other control drain tail
XMOTHER control drain tail tail sky130_fd_pr__pfet_01v8_lvt l=4 w=0.5
.ends

* tapguard
.subckt tapguard VDD VSS
.ends tapguard

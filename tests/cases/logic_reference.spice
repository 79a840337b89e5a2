.subckt small clk a y
+ yn q vdd vss
.ends small

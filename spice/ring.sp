* five stage ring

.subckt ring vdd vss vtail vload b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n

* crossed return from stage 5
X1 vdd vss o5n o5p o1p o1n vtail vload b0 b1 b2 ring_stage
X2 vdd vss o1p o1n o2p o2n vtail vload b0 b1 b2 ring_stage
X3 vdd vss o2p o2n o3p o3n vtail vload b0 b1 b2 ring_stage
X4 vdd vss o3p o3n o4p o4n vtail vload b0 b1 b2 ring_stage
X5 vdd vss o4p o4n o5p o5n vtail vload b0 b1 b2 ring_stage

Cw_o1p o1p vss {wire_cap}
Cw_o1n o1n vss {wire_cap}
Cw_o2p o2p vss {wire_cap}
Cw_o2n o2n vss {wire_cap}
Cw_o3p o3p vss {wire_cap}
Cw_o3n o3n vss {wire_cap}
Cw_o4p o4p vss {wire_cap}
Cw_o4n o4n vss {wire_cap}
Cw_o5p o5p vss {wire_cap}
Cw_o5n o5n vss {wire_cap}

.ends ring

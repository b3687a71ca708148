* timing core: reference, charging branch, comparator and buffers
.subckt core vdd vss rtop vbp_amp vbp cr clk
xref vdd vss rtop vbn vbp_amp vbp ref
xchg vdd vss vbp rsw cr voutp vint chg
xcmp vdd vss vbn vbp voutp vint rsw cmpo cmp
xbuf vdd vss vbn vbp cmpo rst rsw clk buf
.ends core

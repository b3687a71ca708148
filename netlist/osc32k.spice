* osc32k top level: timing core and trim rdac
.subckt osc32k vdd vss cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 cr clk
xcore vdd vss rtop vbp vbp cr clk core
xrdac vdd vss rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4 rdac
.ends osc32k

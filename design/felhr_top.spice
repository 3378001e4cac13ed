* felhr top level: the receiver and its power-up sequencer
* felhr_ctrl is the kit's standard cells at transistor level, mapped by Yosys into
* build/ctrl when make runs.
.include felhr.spice
.include ../build/ctrl/felhr_ctrl.spice

.subckt felhr_top rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n en clk rst_n ready vdd vddlo vss
xrx rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo vss bias_en path_en lo_en felhr
xctrl clk en rst_n bias_en path_en lo_en ready vdd vss felhr_ctrl

* wire loads, estimated
* enables from the sequencer's corner to the blocks, 300 um of Metal2 each
xwbias bias_en vss cparasitic c=30f
xwpath path_en vss cparasitic c=30f
xwlo lo_en vss cparasitic c=30f
.ends felhr_top

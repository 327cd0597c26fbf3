* slodrop macro: analog chain and wake-up sequencer

.subckt slodrop VAON VCORE VSS VREF CLK PD TRIM0 TRIM1 TRIM2 RST_N
Xanalog VAON VCORE VSS VREF PD TRIM0 TRIM1 TRIM2 READY SEQ_RST_N RST_N slodrop_analog
Xsequencer CLK SEQ_RST_N READY VCORE VSS slodrop_sequencer

* routing between the sequencer and the analog chain, estimated
Cw_ready READY VSS 5f
Cw_seq_rst_n SEQ_RST_N VSS 5f
.ends slodrop

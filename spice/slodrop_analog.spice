* slodrop analog chain: divider, bias, comparator, second stage and output block

.subckt slodrop_analog VAON VCORE VSS VREF PD TRIM0 TRIM1 TRIM2 READY SEQ_RST_N RST_N
Xdivider VCORE VAON VSS PD BIAS_OK VREF TRIM0 TRIM1 TRIM2 VDIV slodrop_divider
Xbias VAON VSS PD PBIAS NBIAS BIAS_OK slodrop_bias
Xcomparator VAON VSS PD VDIV VREF PBIAS GATE_PA GATE_NB slodrop_comparator
Xstage2 VAON VSS PD GATE_PA GATE_NB PBIAS VLOW DET slodrop_stage2
Xoutput VAON VCORE VSS PD DET READY BIAS_OK PBIAS VLOW SEQ_RST_N RST_N slodrop_output

* routing between blocks, estimated
Cw_vdiv VDIV VSS 5f
Cw_vref VREF VSS 5f
Cw_pbias PBIAS VSS 20f
Cw_nbias NBIAS VSS 5f
Cw_gate_pa GATE_PA VSS 5f
Cw_gate_nb GATE_NB VSS 5f
Cw_det DET VSS 5f
Cw_vlow VLOW VSS 5f
Cw_bias_ok BIAS_OK VSS 5f
.ends slodrop_analog

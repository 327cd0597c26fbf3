* slodrop analog chain: divider, bias, comparator, second stage and output block

.subckt slodrop_analog VAON VCORE VSS VREF PD TRIM0 TRIM1 TRIM2 READY SEQ_RST_N RST_N
Xdivider VCORE VAON VSS PD BIAS_OK VREF TRIM0 TRIM1 TRIM2 VDIV slodrop_divider
Xbias VAON VSS PD PBIAS NBIAS BIAS_OK slodrop_bias
Xcomparator VAON VSS PD VDIV VREF PBIAS GATE_PA GATE_NB slodrop_comparator
Xstage2 VAON VSS PD GATE_PA GATE_NB PBIAS VLOW DET slodrop_stage2
Xoutput VAON VCORE VSS PD DET READY BIAS_OK PBIAS VLOW SEQ_RST_N RST_N slodrop_output

* routing between blocks, half-perimeter lengths of the floorplan at 0.08 fF/um
Cw_vdiv VDIV VSS 7f
Cw_vref VREF VSS 7f
Cw_pbias PBIAS VSS 18f
Cw_gate_pa GATE_PA VSS 3f
Cw_gate_nb GATE_NB VSS 3f
Cw_det DET VSS 7f
Cw_vlow VLOW VSS 7f
Cw_bias_ok BIAS_OK VSS 30f
.ends slodrop_analog

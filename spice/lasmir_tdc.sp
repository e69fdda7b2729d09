* Lasmir top level

.subckt lasmir_tdc VDD VSS REF FB CLK4 ENABLE IBIAS DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* SEQUENCER
xseq ENABLE CLK4 REF EN ENB LREF L2 SELP2 RST1 RST2 FRST CMP1 CMP2 SAMP XFER OCLK HOLD VDD VSS sequencer

* DELAY LINE AND SAMPLER FLOPS
xline REF LREF L2 FB EN RIN RO FBI T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 P8 P9 VDD VSS delay_line
xflop1 FBI T1 TB1 FRST Q1 QB1 VDD VSS sa_flop
xflop2 FBI T2 TB2 FRST Q2 QB2 VDD VSS sa_flop
xflop3 FBI T3 TB3 FRST Q3 QB3 VDD VSS sa_flop
xflop4 FBI T4 TB4 FRST Q4 QB4 VDD VSS sa_flop
xflop5 FBI T5 TB5 FRST Q5 QB5 VDD VSS sa_flop
xflop6 FBI T6 TB6 FRST Q6 QB6 VDD VSS sa_flop
xflop7 FBI T7 TB7 FRST Q7 QB7 VDD VSS sa_flop
xflop8 FBI T8 TB8 FRST Q8 QB8 VDD VSS sa_flop
xflop9 FBI T9 TB9 FRST Q9 QB9 VDD VSS sa_flop
xflop10 FBI T10 TB10 FRST Q10 QB10 VDD VSS sa_flop
xflop11 FBI T11 TB11 FRST Q11 QB11 VDD VSS sa_flop
xflop12 FBI T12 TB12 FRST Q12 QB12 VDD VSS sa_flop
xflop13 FBI T13 TB13 FRST Q13 QB13 VDD VSS sa_flop
xflop14 FBI T14 TB14 FRST Q14 QB14 VDD VSS sa_flop
xflop15 FBI T15 TB15 FRST Q15 QB15 VDD VSS sa_flop
xflop16 FBI T16 TB16 FRST Q16 QB16 VDD VSS sa_flop

* EDGE SELECT
xselect T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 QB16 FBI SELP2 SEL7 SEL8 SEL9 SEL10 RO RIN A B VDD VSS edge_select

* BIAS
xbias IBIAS EN ENB VREF VREFL VREFH IB1 IB2 IB3 IB4 IB5 VDD VSS bias

* MODULATOR
xstage1 A B RST1 SELP2 CMP1 HOLD VREF VREFL VREFH IB1 IB2 V1 V1F SEL7 SEL8 SEL9 SEL10 VDD VSS stage1
xstage2 V1F P8 P9 RST2 SAMP XFER CMP2 HOLD VREF IB3 IB4 IB5 V2 D2 D2B VDD VSS stage2

* OUTPUT PATH
* The output path is co-simulated from rtl/lasmir_out.sv until its synthesized netlist runs on the kit's cells.
* Its bridges draw no supply current. ngspice lowercases the path of the compiled model in the whole
* converter's deck, so the path is relative: signoff runs a deck six folders below the project.
* The bridge reads a level at VDD/2 with no unknown band, as a flip-flop of the output path would settle
* one way: a flop balanced on a tap boundary stays metastable for nanoseconds in a noiseless run.
.model lasmir_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model lasmir_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model lasmir_out d_cosim simulation="ivlng" sim_args=["../../../../../../build/rtl/lasmir_out.vvp"]
aoutin [OCLK EN HOLD D2 SEL10 SEL9 SEL8 SEL7 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1] [oclkd end holdd d2d sel10d sel9d sel8d sel7d q16d q15d q14d q13d q12d q11d q10d q9d q8d q7d q6d q5d q4d q3d q2d q1d] lasmir_adc
aout [oclkd end holdd d2d sel10d sel9d sel8d sel7d q16d q15d q14d q13d q12d q11d q10d q9d q8d q7d q6d q5d q4d q3d q2d q1d] [validd dout5d dout4d dout3d dout2d dout1d dout0d] lasmir_out
aoutdrv [validd dout5d dout4d dout3d dout2d dout1d dout0d] [VALID DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0] lasmir_dac

.ends

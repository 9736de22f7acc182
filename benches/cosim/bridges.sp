* bridges between the co-simulated sequencer and the kit cells

* logic inputs, read at half the logic supply behind a kit inverter
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* logic outputs into one kit buffer each, with the edge of a kit cell output
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

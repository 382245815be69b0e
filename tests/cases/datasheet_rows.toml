[[spec]]
name = "residue_error"
about = "Residue error"
figure = "stage.residue_error_mv"
max = 1.6
unit = "mV"

[[spec]]
name = "loop_phase_margin"
about = "Loop phase margin"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "deadline_delay"
about = "Deadline"
figure = "clockgen.dl_delay_ns"
min = 8
max = 14
unit = "ns"

[[spec]]
name = "sndr_stretch"
about = "SNDR"
figure = "adc.sndr_db"
min = 57
unit = "dB"
stretch = true

[[spec]]
name = "mismatch_residue"
about = "Monte Carlo residue"
figure = "mismatch.residue_peak_mv"
max = 400
unit = "mV"

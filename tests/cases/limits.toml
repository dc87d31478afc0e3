[[spec]]
name = "cutoff"
figure = "ac.f3db_mhz"
min = 1.5
max = 2.5
unit = "MHz"
about = "-3 dB cutoff"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -35
unit = "dBc"
about = "HD3 at 500 kHz"

[[spec]]
name = "hd3_stretch"
figure = "hd3.hd3_dbc"
max = -40
unit = "dBc"
stretch = true
about = "HD3 at 500 kHz"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 8
unit = "mV"
samples = 30
about = "output offset"

[[spec]]
name = "powerdown"
figure = "pdown.idd_ua"
max = 2
unit = "uA"
corners = ["fast_hot"]
about = "supply current with enable low"

[[spec]]
name = "model_cutoff"
figure = "model.fc_err_pct"
min = -5
max = 5
unit = "%"
about = "model cutoff against the transistors"

[[spec]]
name = "sequencer_bench"
figure = "seqbench.failures"
max = 0
unit = "failures"
corners = ["typical"]
about = "self-checking bench"

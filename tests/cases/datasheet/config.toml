include = "limits.toml"
name = "case"

[[spec]]
name = "lock_count"
figure = "agree.count_errors"
max = 0
about = "Divider cycles whose count differs from the ratio"

[[spec]]
name = "duty_taps"
figure = "detector.det_window_ok"
min = 1
about = "Each duty detector tap decides a duty on either side of it"

[[spec]]
name = "buffer_offset"
figure = "buffer.offset_sigma_mv"
max = 2.5
unit = "mV"
about = "Input offset of the phase buffer, standard deviation over the samples"

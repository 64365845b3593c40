include = "limits.toml"
name = "case"

[[spec]]
name = "lock_count"
figure = "agree.count_errors"
max = 0
about = "Divider cycles whose count differs from the ratio"

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "strike_loops"
figure = "strike_loops.next_error_mv"
max = 1.0
at = {struck = [34, 56]}
unit = "mV"
about = "next-sample error after a strike on a loop net; as the strike row judges it"

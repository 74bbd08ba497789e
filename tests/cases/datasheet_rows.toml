[[spec]]
name = "span"
figure = "bench.span_ghz"
min = 4
max = 10
unit = "GHz"

[[spec]]
name = "ceiling"
figure = "bench.ceiling_mv"
max = 15
unit = "mV"
corners = ["tt"]

# bias agreement rows of a test: the current row's max is a string
[[spec]]
name = "bias_current_agreement"
figure = "predict_bias.iu_error_pct"
max = "20 %"
unit = "%"

[[spec]]
name = "bias_ratio_agreement"
figure = "predict_bias.ratio_p5_error_pct"
max = 20.0
unit = "%"

# bias agreement rows of a test: the ratio row is missing
[[spec]]
name = "bias_current_agreement"
figure = "predict_bias.iu_error_pct"
max = 20.0
unit = "%"

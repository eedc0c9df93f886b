[saref_um]
value = 1.1
reason = "the declared value"

[a_lod_um]
value = 1.0
reason = "the declared value"

[a_wpe]
value = 1.0
reason = "the declared value"

[lambda_wpe_um]
value = 1.0
reason = "the declared value"

[k]
value = 0.02
run = "a round value for the tests"

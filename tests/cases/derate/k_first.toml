# K stands first here, so that sizing must keep the tables after it.
[k]
value = 0.5
run = "an earlier value"

# the declared values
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
value = 1.0   # kept as written
reason = "the declared value"

characterised = ["inv_8"
[grid

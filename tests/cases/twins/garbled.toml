characterised = ["inv_8"
hooked = []
[grid

[[bench]]
name = "startup"
cell = ["bias",
    "ladder"

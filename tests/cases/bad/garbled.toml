# a deliberately bad specification, whose one error line must contain 'is not valid TOML'
response = "bandpass"
f0_hz = [1000,
q = 5

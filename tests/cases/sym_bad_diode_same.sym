cell X
pin Y output
ndiode D1 Y Y

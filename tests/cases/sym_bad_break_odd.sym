cell X
pin A input
pin Y output
break p 3
pmos M1 A Y Y

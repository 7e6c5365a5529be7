cell X
pin A input
net A

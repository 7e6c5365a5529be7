cell X
pin A input
resistor R1 A A

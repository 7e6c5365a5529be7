cell X
cell Y

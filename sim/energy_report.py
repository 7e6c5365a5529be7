"""placeholder"""
def add_parser(sub):
    pass
def run(a): pass

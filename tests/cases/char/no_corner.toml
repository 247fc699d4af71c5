# Test input for yolt char: a limits file without corners
kind = "cells"
kit = "sky130"

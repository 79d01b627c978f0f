vvp

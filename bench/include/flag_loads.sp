* FLAG LINES TO THE LOGIC
cflag0 FLAG0 0 20f
cflag1 FLAG1 0 20f
cflag2 FLAG2 0 20f
cflag3 FLAG3 0 20f
cflag4 FLAG4 0 20f
cflag5 FLAG5 0 20f
cflag6 FLAG6 0 20f
cflag7 FLAG7 0 20f

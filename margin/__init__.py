# Set margin of the wide-swing cascodes

rload a 0 1k

"""Production trim of the bias distributor"""

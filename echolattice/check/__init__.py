"""Layout and model checks of the library"""

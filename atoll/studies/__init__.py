"""Studies beside the library"""

"""Layout generator"""

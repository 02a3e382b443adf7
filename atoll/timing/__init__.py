"""Characterisation and timing views"""

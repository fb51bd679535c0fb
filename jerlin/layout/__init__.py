"""Layout generators of the primitives"""

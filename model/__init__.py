"""Error model of the converter"""

"""harflash model and measurements"""

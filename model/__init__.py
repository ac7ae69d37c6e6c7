"""Model of the filter's errors and noise"""

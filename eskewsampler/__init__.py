"""eskewsampler: measurement, trim and bench scripts"""

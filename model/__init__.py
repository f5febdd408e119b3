"""telemetry_sar converter model"""

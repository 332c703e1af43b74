#pragma once

#include "params.h"

#include <string>

// the message that parse_params gives for a parameter text, or empty when it reads it
inline std::string message_of(const std::string& text)
{
    try {
        pll::parse_params(text, "case.txt");
    } catch (const pll::InputError& error) {
        return error.what();
    }
    return "";
}

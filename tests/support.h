#pragma once

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "error.h"
#include "kit/kit.h"
#include "measure/config.h"

namespace cuvol::testing {

class ScratchFolder {
public:
    explicit ScratchFolder(const std::string& prefix = "cuvol")
    {
        std::string pattern = (std::filesystem::temp_directory_path() / (prefix + "-XXXXXX")).string();
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("mkdtemp failed");
        path_ = pattern;
    }
    ~ScratchFolder() { std::filesystem::remove_all(path_); }
    ScratchFolder(const ScratchFolder&) = delete;
    ScratchFolder& operator=(const ScratchFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }

private:
    std::filesystem::path path_;
};

inline std::string slurp(const std::filesystem::path& path)
{
    std::ifstream file(path, std::ios::binary);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

inline void spill(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file << text;
}

// message of the thrown error
template <typename Body>
std::string error_of(Body body)
{
    try {
        body();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no cuvol::Error thrown";
    return "";
}

inline std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// the kit, corner and step of the CI configuration, run in the given build folder
inline measure::Setup ci_setup(const std::filesystem::path& build)
{
    measure::Config config = measure::read_config(std::filesystem::path(CUVOL_SOURCE_DIR) / "config" / "ci.toml");
    measure::Setup setup;
    setup.location = kit::Location::from_environment();
    setup.kit = config.kit;
    setup.corner = config.corner;
    setup.root = CUVOL_SOURCE_DIR;
    setup.build = build;
    setup.max_step = config.settled_max_step;
    return setup;
}

// the ngspice program in batch mode on a deck of the test's own, with the settings of a worker's run folder
inline std::string run_program(const measure::Setup& setup, const std::filesystem::path& folder, const std::string& name,
                               const std::string& deck, const std::string& arguments = "")
{
    spill(folder / (name + ".sp"), deck);
    spill(folder / ".spiceinit", "set num_threads=1\nosdi " + kit::osdi_library(setup.location, setup.kit).string() + "\n");
    std::string command = "cd '" + folder.string() + "' && ngspice -b " + arguments + " " + name + ".sp > " + name +
                          ".log 2>&1";
    std::filesystem::path log = folder / (name + ".log");
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("ngspice failed on " + name + ":\n" + slurp(log));
    return slurp(log);
}

// a value that the program printed as NAME = VALUE
inline double printed(const std::string& transcript, const std::string& name)
{
    std::smatch match;
    std::regex pattern("\\b" + name + R"(\s*=\s*([-+0-9.eE]+))");
    if (!std::regex_search(transcript, match, pattern))
        throw std::runtime_error("ngspice printed no " + name + ":\n" + transcript);
    return std::stod(match[1].str());
}

inline bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}
